import math

import pytest

from dobcol import model, model_bench, timing


def pixel(**changes):
    values = dict(caps=100e-15, ccomp=100e-15, c_total=220e-15, follower_gain=0.84, dvreject=0.084,
                  injection=-2e-3, kick=0.0, droop=0.0, frame=2e-3, slope=0.0, reset_noise=300e-6, follower_noise=200e-6,
                  autozero_noise=150e-6, level_noise=40e-6, c_photodiode=25e-15, c_pd_vcomp=0.0, c_pd_vc=0.0)
    values.update(changes)
    return model.Pixel(**values)


# worked by hand: a = 0.84 * 100/220 = 0.381818, b = 100/220, b * 84 mV = 38.1818 mV

def test_division():
    assert model.vc_capacitance(100e-15, 100e-15, 20e-15) == pytest.approx(220e-15)
    assert model.photodiode_to_vc(0.84, 100e-15, 220e-15) == pytest.approx(0.381818, rel=1e-5)
    assert model.threshold_share(100e-15, 220e-15) == pytest.approx(0.454545, rel=1e-5)


def test_thresholds_without_offset_are_the_band():
    darker, brighter = model.referred_thresholds(pixel(injection=0.0))
    assert darker == pytest.approx(0.1, rel=1e-9)
    assert brighter == pytest.approx(0.1, rel=1e-9)


def test_charge_taken_from_vc_widens_the_darker_side():
    darker, brighter = model.referred_thresholds(pixel())
    assert darker == pytest.approx(0.1052381, rel=1e-6)
    assert brighter == pytest.approx(0.0947619, rel=1e-6)


def test_droop_adds_to_the_offset():
    darker, _ = model.referred_thresholds(pixel(injection=0.0, droop=-2e-3))
    assert darker == pytest.approx(0.1052381, rel=1e-6)


def test_kick_into_pd_counts_against_the_stored_level():
    # 5.238 mV at pd is 2 mV at vc, the same as the injection of the default pixel
    darker, brighter = model.referred_thresholds(pixel(injection=0.0, kick=2e-3 / 0.381818))
    assert (darker, brighter) == pytest.approx((0.1052381, 0.0947619), rel=1e-5)


def test_half_the_follower_gain_doubles_the_threshold():
    darker, brighter = model.referred_thresholds(pixel(injection=0.0, follower_gain=0.42))
    assert (darker, brighter) == pytest.approx((0.2, 0.2), rel=1e-9)


def test_integration_through_the_row_moves_each_side_its_own_way():
    # 100 V/s over 7.5 clocks (29.5 to 37) is 0.125 mV, over 20.5 clocks (16.5 to 37) 0.3417 mV
    darker, brighter = model.referred_thresholds(pixel(injection=0.0, slope=100.0))
    assert darker == pytest.approx(0.1 - 0.125e-3, rel=1e-6)
    assert brighter == pytest.approx(0.1 + 0.34167e-3, rel=1e-5)


def test_vcomp_step_reaches_vc_through_the_photodiode():
    # pd moves (0.5 fF + 0.2 fF * 0.454545) / 25 fF = 0.0236364 of the step, and vc 0.381818 of that
    share = model.threshold_step_share(0.84, 100e-15, 100e-15, 220e-15, 0.5e-15, 0.2e-15, 25e-15)
    assert share == pytest.approx(0.454545 + 0.0090248, rel=1e-5)
    darker, brighter = model.referred_thresholds(pixel(injection=0.0, c_pd_vcomp=0.5e-15, c_pd_vc=0.2e-15))
    assert (darker, brighter) == pytest.approx((0.1019854, 0.1019854), rel=1e-5)


def test_coupling_through_vc_alone():
    # 0.2 fF * 0.454545 / 25 fF = 0.0036364 at pd, 0.0013884 at vc
    share = model.threshold_step_share(0.84, 100e-15, 100e-15, 220e-15, 0.0, 0.2e-15, 25e-15)
    assert share == pytest.approx(0.454545 + 0.0013884, rel=1e-5)


def test_retention():
    assert model.leakage_current(-8e-3, 200e-15, 2e-3) == pytest.approx(-0.8e-12)
    assert model.droop_over(pixel(droop=-1e-3), 8.17e-3) == pytest.approx(-4.085e-3)
    assert model.dark_current(0.3, 30e-15, 2e-3) == pytest.approx(4.5e-12)


def test_kt_over_c():
    assert model.kt_over_c(27, 100e-15) == pytest.approx(203.57e-6, rel=1e-4)


def test_kt_over_c_of_pd():
    assert model.kt_over_c(27, 26e-15) == pytest.approx(399.23e-6, rel=1e-4)
    assert model.kt_over_c(70, 26e-15) == pytest.approx(426.85e-6, rel=1e-4)


def test_noise_terms():
    p = pixel()
    assert model.reset_term(p) == pytest.approx(math.sqrt(2) * 300e-6 * 0.381818, rel=1e-5)
    assert model.follower_term(p) == pytest.approx(math.sqrt(2) * 200e-6 * 0.454545, rel=1e-5)
    assert model.autozero_term(p) == pytest.approx(150e-6)
    assert model.level_term(p) == pytest.approx(math.sqrt(2) * 40e-6 * 0.454545, rel=1e-5)
    # 162.0, 128.6, 150, 25.7 uV
    assert model.frame_noise(p) == pytest.approx(256.9e-6, rel=1e-3)


def test_threshold_error_takes_the_larger_side_in_either_order():
    assert model.threshold_error((0.105, 0.095), (0.101, 0.094)) == pytest.approx(0.004)
    assert model.threshold_error((0.105, 0.095), (0.104, 0.090)) == pytest.approx(0.005)
    assert model.threshold_error((0.100, 0.100), (0.103, 0.093)) == pytest.approx(0.007)


SMALL = dict(vaz=0.62, c_total=2.2e-13, c_comp=1.0e-13, c_aps=1.0e-13, c_pd=2.5e-14, c_pd_vcomp=5e-16, c_pd_vc=2e-16,
             c_pd_reset=2.6e-14, c_column_aps=1.2e-12, c_vcomp_line=2.5e-11, follower_gain=0.84, sf_level=0.79,
             reset_noise=3e-4, autozero_noise=2e-4, follower_noise=2.5e-4, level_noise=4e-5)
HOLD = dict(injection=-2e-3, held_change=38.1e-3, vcomp_change=84e-3, kick=1e-3, dark_level=1.79,
            dark_fall=0.02)


def log_of(values):
    return "Doing analysis\n" + "\n".join(f"{name} = {value:g}" for name, value in values.items()) + "\n"


def test_values_read_every_figure():
    found = model_bench.values(log_of(SMALL), model_bench.SMALL_SIGNAL, "run")
    assert found["c_total"] == pytest.approx(2.2e-13)


def test_missing_figure_stops_the_model():
    partial = {name: value for name, value in SMALL.items() if name != "reset_noise"}
    with pytest.raises(ValueError, match="reset_noise"):
        model_bench.values(log_of(partial), model_bench.SMALL_SIGNAL, "run")


def test_garbled_figure_stops_the_model():
    log = log_of(SMALL).replace("c_aps = 1e-13", "c_aps = 1e-1x3")
    with pytest.raises(ValueError, match="c_aps"):
        model_bench.values(log, model_bench.SMALL_SIGNAL, "run")


def test_unresolved_vector_stops_the_model():
    log = log_of(HOLD).replace("held_change = 0.0381", "held_change = $&held_change")
    with pytest.raises(ValueError, match="held_change"):
        model_bench.values(log, model_bench.HOLD, "run")


def test_nan_stops_the_model():
    log = log_of(HOLD).replace("dark_fall = 0.02", "dark_fall = nan")
    with pytest.raises(ValueError, match="dark_fall"):
        model_bench.values(log, model_bench.HOLD, "run")


def test_parameters_from_the_runs():
    p = model_bench.pixel_from(SMALL, HOLD, 1.59)
    # 0.2 V from the dark level over the frame less 39 clocks (6.5 us)
    assert p.slope == pytest.approx(0.2 / (2e-3 - 6.5e-6))
    assert (p.caps, p.ccomp, p.c_total) == pytest.approx((1e-13, 1e-13, 2.2e-13))
    # 84 mV at vcomp is 38.1818 mV at vc, so the droop is -0.0818 mV
    assert (p.injection, p.kick) == pytest.approx((-2e-3, 1e-3))
    assert p.droop == pytest.approx(-0.0818e-3, rel=1e-3)
    # every noise term, the reset one too, is the .noise figure
    assert p.reset_noise == SMALL["reset_noise"]
    assert (p.c_photodiode, p.c_pd_vcomp, p.c_pd_vc) == pytest.approx((2.5e-14, 5e-16, 2e-16))


def test_impossible_capacitances_stop_the_model():
    with pytest.raises(ValueError):
        model_bench.pixel_from(dict(SMALL, c_total=1.5e-13), HOLD, 1.59)
    with pytest.raises(ValueError):
        model_bench.pixel_from(dict(SMALL, c_aps=-1e-13), HOLD, 1.59)
    with pytest.raises(ValueError, match="c_pd_reset"):
        model_bench.pixel_from(dict(SMALL, c_pd_reset=0.0), HOLD, 1.59)
    with pytest.raises(ValueError, match="coupling"):
        model_bench.pixel_from(dict(SMALL, c_pd_vcomp=3e-14), HOLD, 1.59)
    with pytest.raises(ValueError, match="dark level"):
        model_bench.pixel_from(SMALL, HOLD, 1.85)


NETLIST = """* cells
.subckt pixel vdd vss pd rst_n rs az vcomp col_aps col_cmp
X8 sf pd vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X12 vc vcomp sky130_fd_pr__cap_mim_m3_1 l=3.63
+ w=13.2
.ends
"""


def test_probe_copy_brings_out_vc_and_sf():
    copy = model_bench.probe_copy(NETLIST)
    assert copy.splitlines()[0] == ".subckt pixel_probe vdd vss pd rst_n rs az vcomp col_aps col_cmp vc sf"
    assert copy.splitlines()[-1] == ".ends pixel_probe"


def test_probe_copy_needs_both_nets():
    with pytest.raises(ValueError, match="sf"):
        model_bench.probe_copy(NETLIST.replace("X8 sf", "X8 out"))


EXTRACTED = """* cells
.subckt pixel vdd vss pd rst_n rs az vcomp col_aps col_cmp
X5 vss pd sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25
X12 vc vcomp sky130_fd_pr__cap_mim_m3_1 l=3.63 w=13.2
Cw50 pd vc 2.168e-16
Cw51 pd vcomp 6.7283e-16
Cw52 vcomp pd 0.05f
Cw53 pd vss 1.23956e-15
C1 vc
+ pd 0.01fF
.ends
.subckt other vdd pd vcomp
C9 pd vcomp 1p
.ends
"""


def test_wiring_sums_both_orders_and_suffixes_of_the_pixel_alone():
    assert model_bench.wiring(EXTRACTED, "pd", "vcomp") == pytest.approx(0.72283e-15)
    assert model_bench.wiring(EXTRACTED, "vcomp", "pd") == pytest.approx(0.72283e-15)
    assert model_bench.wiring(EXTRACTED, "pd", "vc") == pytest.approx(0.2268e-15)


def test_wiring_of_a_net_that_is_not_there_fails():
    with pytest.raises(ValueError, match="vcomp"):
        model_bench.wiring(EXTRACTED.replace("vcomp", "vthreshold"), "pd", "vcomp")


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="SPICE number"):
        model_bench.wiring(EXTRACTED.replace("6.7283e-16", "6.72x3e-16"), "pd", "vcomp")
    with pytest.raises(ValueError, match="unreadable"):
        model_bench.wiring(EXTRACTED.replace("Cw50 pd vc 2.168e-16", "Cw50 pd vc"), "pd", "vc")


def test_spice_numbers():
    assert model_bench.spice_number("0.60855f") == pytest.approx(0.60855e-15)
    assert model_bench.spice_number("2Meg") == pytest.approx(2e6)
    assert model_bench.spice_number("3m") == pytest.approx(3e-3)
    assert model_bench.spice_number("-1.5e-3") == pytest.approx(-1.5e-3)


# the exposure: the pixel's slope comes from the exposure, not the frame

def test_integration_time_runs_from_the_release_to_the_first_comparison():
    # 50 E - 39 clocks, and the frame less 39 clocks by default
    assert model.integration_time(2e-3, 16) == pytest.approx(761 / 6e6)
    assert model.integration_time(2e-3) == pytest.approx(2e-3 - 39 / 6e6)
    assert model.integration_time(8.17e-3, 240) == pytest.approx(11961 / 6e6)


@pytest.mark.parametrize("exposure", [16, 60, 240])
def test_shift_at_an_exposure_is_the_formula(exposure):
    # a level S below reset at clock 4 shifts the brighter side by S x 20.5 / (50E - 39) and the darker
    # side by S x 7.5 / (50E - 39)
    drop = 0.3
    level = HOLD["dark_level"] - drop
    still_darker, still_brighter = model.referred_thresholds(model_bench.pixel_from(SMALL, HOLD, HOLD["dark_level"]))
    darker, brighter = model.referred_thresholds(model_bench.pixel_from(SMALL, HOLD, level, exposure=exposure))
    clocks = 50 * exposure - 39
    assert brighter - still_brighter == pytest.approx(drop * 20.5 / clocks, rel=1e-9)
    assert still_darker - darker == pytest.approx(drop * 7.5 / clocks, rel=1e-9)


def test_shortest_exposure_shifts_8_and_3_mv():
    pixel = model_bench.pixel_from(SMALL, HOLD, HOLD["dark_level"] - 0.3, exposure=16)
    bright_shift = model.integration_shift(pixel.slope, timing.PLUS_STROBE_END)
    dark_shift = model.integration_shift(pixel.slope, timing.MINUS_STROBE_END)
    assert bright_shift == pytest.approx(8.08e-3, abs=0.01e-3)
    assert dark_shift == pytest.approx(2.96e-3, abs=0.01e-3)


def test_default_exposure_is_the_whole_frame_exactly():
    assert model_bench.pixel_from(SMALL, HOLD, 1.59) == model_bench.pixel_from(SMALL, HOLD, 1.59, exposure=None)
    # the slope as it was taken before the exposure, to the last bit
    integration = timing.FRAME_S - (timing.RESET_END - timing.HIGH_STEP) * timing.CLOCK_S
    assert model_bench.pixel_from(SMALL, HOLD, 1.59).slope == (HOLD["dark_level"] - 1.59) / integration


@pytest.mark.parametrize("settings", [{}, {"SIGNOFF_FRAME_PERIOD": "0.002"},
                                      {"SIGNOFF_FRAME_PERIOD": "0.002", "SIGNOFF_EXPOSURE": "240.0"}])
def test_model_bench_runs_at_the_whole_frame(settings):
    assert model_bench.exposure_from(settings) is None


@pytest.mark.parametrize("settings", [{"SIGNOFF_EXPOSURE": "16"}, {"SIGNOFF_FRAME_PERIOD": "8.17e-3"},
                                      {"SIGNOFF_FRAME_PERIOD": "0.002", "SIGNOFF_EXPOSURE": "60"}])
def test_model_bench_refuses_a_framing_the_threshold_bench_does_not_run(settings):
    with pytest.raises(ValueError, match="threshold bench"):
        model_bench.exposure_from(settings)
