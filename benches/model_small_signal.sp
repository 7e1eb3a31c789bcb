* Model bench, small signal: auto-zero level, capacitances at vc and pd, follower gain and noise terms (body)
* dobcol.model_bench defines pixel_probe, the pixel under test with vc and sf on ports of their own, and
* pd_level, the photodiode level at the comparisons of the threshold search.

.param vcomp_level = 0.3
.param dvreject = 0.084
.param vaz_guess = 0.6

vsupply vdd 0 {vdd}
vground vss 0 0
* input source that .noise asks for; every term is read at an output
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* The idle rows are auto-zeroed with their photodiodes in reset, so that none of their nodes floats in an
* operating point. Their select and access devices are off, as in every idle row.
.subckt model_column vdd vss pd vcomp vc sf aps cmp rst_n rs az pre cmp_en
ibias ibias 0 1u
xbias vdd vss ibias aps vbn vbp vbnc vbpc column_bias
xload vdd vss cmp vbp vbpc comparator_load
xstage vdd vss cmp pre cmp_en vbp vbpc vbn out comparator_stage
xpixel vdd vss pd rst_n rs az vcomp aps cmp vc sf pixel_probe
xidle vdd vss idle_pd vss vss vdd vcomp aps cmp load_rows
.ends model_column

* auto-zero (clocks 31 to 37): row selected, loop closed, stage disabled
vzero_pd zero_pd 0 {pd_level}
vzero_comp zero_vcomp 0 {vcomp_level}
xzero vdd vss zero_pd zero_vcomp zero_vc zero_sf zero_aps zero_cmp vdd vdd vdd vss vss model_column

* Comparison (clock 4): row selected, vc forced at the auto-zero level and col_cmp in precharge. Each
* copy carries one AC drive, so a single AC run gives every capacitance at vc, and the currents of the pd
* sources give pd's own capacitance and its coupling to vc and vcomp.
vtotal_force total_vc 0 {vaz_guess} ac 1
vtotal_pd total_pd 0 {pd_level}
vtotal_comp total_vcomp 0 {vcomp_level}
xtotal vdd vss total_pd total_vcomp total_vc total_sf total_aps total_cmp vdd vdd vss vdd vdd model_column

vcomp_force comp_vc 0 {vaz_guess}
vcomp_pd comp_pd 0 {pd_level}
vcomp_comp comp_vcomp 0 {vcomp_level} ac 1
xcomp vdd vss comp_pd comp_vcomp comp_vc comp_sf comp_aps comp_cmp vdd vdd vss vdd vdd model_column

vaps_force aps_vc 0 {vaz_guess}
vaps_pd aps_pd 0 {pd_level} ac 1
vaps_comp aps_vcomp 0 {vcomp_level}
xaps vdd vss aps_pd aps_vcomp aps_vc aps_sf aps_aps aps_cmp vdd vdd vss vdd vdd model_column

* Comparison with vcomp at vcomp_hi through the threshold switch, for the noise of the follower and levels.
* The probe current (no DC, no noise) gives the capacitance of col_aps.
vnoise_force noise_vc 0 {vaz_guess}
vnoise_pd noise_pd 0 {pd_level}
vnoise_rest noise_rest_source 0 {vcomp_level}
rnoise_rest noise_rest_source noise_rest 500
vnoise_high noise_high_source 0 {vcomp_level + dvreject}
rnoise_high noise_high_source noise_high 500
vnoise_low noise_low_source 0 {vcomp_level - dvreject}
rnoise_low noise_low_source noise_low 500
xnoise_switch vdd vss noise_rest noise_high noise_low vdd vss noise_vcomp threshold_switch
xnoise vdd vss noise_pd noise_vcomp noise_vc noise_sf noise_aps noise_cmp vdd vdd vss vdd vdd model_column
iprobe_aps 0 noise_aps dc 0 ac 1

* Hard reset (clocks 39 to 43): row still selected, az low, stage disabled, vc at its stored level. The
* second copy drives pd at the reset level for its capacitance there.
vreset_comp reset_vcomp 0 {vcomp_level}
vreset_force reset_vc 0 {vaz_guess}
xreset vdd vss reset_pd reset_vcomp reset_vc reset_sf reset_aps reset_cmp vss vdd vss vss vss model_column
vpinned_pd pinned_pd 0 {vdd} ac 1
vpinned_comp pinned_vcomp 0 {vcomp_level}
vpinned_force pinned_vc 0 {vaz_guess}
xpinned vdd vss pinned_pd pinned_vcomp pinned_vc pinned_sf pinned_aps pinned_cmp vss vdd vss vss vss model_column

.csparam pd_level = {pd_level}

.control
set num_threads=1

* auto-zero level, then every comparison copy forced to it
op
let vaz = v(zero_vc)
echo "vaz = $&vaz"
alter vtotal_force = $&vaz
alter vcomp_force = $&vaz
alter vaps_force = $&vaz
alter vnoise_force = $&vaz
alter vreset_force = $&vaz
alter vpinned_force = $&vaz

* capacitances at vc and pd, 10 kHz
ac lin 1 10k 10k
let omega = 2*pi*10e3
let c_total = abs(imag(i(vtotal_force)))/omega
let c_comp = abs(imag(i(vcomp_force)))/omega
let c_aps = abs(imag(i(vaps_force)))/(omega*abs(v(aps_sf)))
echo "c_total = $&c_total"
echo "c_comp = $&c_comp"
echo "c_aps = $&c_aps"
let c_pd = abs(imag(i(vaps_pd)))/omega
let c_pd_vcomp = abs(imag(i(vcomp_pd)))/omega
let c_pd_vc = abs(imag(i(vtotal_pd)))/omega
let c_pd_reset = abs(imag(i(vpinned_pd)))/omega
echo "c_pd = $&c_pd"
echo "c_pd_vcomp = $&c_pd_vcomp"
echo "c_pd_vc = $&c_pd_vc"
echo "c_pd_reset = $&c_pd_reset"
let c_vcomp_line = abs(imag(i(vcomp_comp)))/omega
* col_aps has the follower's conductance beside its capacitance
let c_column_aps = imag(1/v(noise_aps))/omega
echo "c_column_aps = $&c_column_aps"
echo "c_vcomp_line = $&c_vcomp_line"

* Follower gain over 100 mV above the reference level. Values are carried in variables, because each
* analysis makes a new current plot.
let pd_high = pd_level + 0.1
set pd_high_value = "$&pd_high"
alter vaps_pd = $&pd_level
op
set sf_low_value = "$&v(aps_sf)"
alter vaps_pd = $pd_high_value
op
let follower_gain = (v(aps_sf) - $sf_low_value)/0.1
echo "follower_gain = $&follower_gain"
echo "sf_level = $sf_low_value"

* Noise from 250 Hz, half the frame rate, because each term is a difference of two samples a frame
* apart. KLU does not serve .noise.
option sparse
noise v(reset_pd) vnoise_input dec 10 250 1t
echo "reset_noise = $&onoise_total"
noise v(zero_vc) vnoise_input dec 10 250 1t
echo "autozero_noise = $&onoise_total"
noise v(noise_sf) vnoise_input dec 10 250 1t
echo "follower_noise = $&onoise_total"
noise v(noise_vcomp) vnoise_input dec 10 250 1t
echo "level_noise = $&onoise_total"
.endc
