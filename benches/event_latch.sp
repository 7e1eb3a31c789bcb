event latch decoding of the four C+ C- pairs

.param clock = {1/6e6}

vsupply vdd 0 {vdd}

* Comparator output over four rows: C+ C- = 1 1, 0 0, 1 0, 0 1
* Each row presents the wrong level before and after each strobe so that the latches must hold.
vd d_in 0 pwl(0 0 2000n 0 2001n {vdd} 3333.3n {vdd} 3334.3n 0 4333.3n 0 4334.3n {vdd} 5500n {vdd} 5501n 0
+ 8333.3n 0 8334.3n {vdd} 10333.3n {vdd} 10334.3n 0 11666.7n 0 11667.7n {vdd} 12666.7n {vdd} 12667.7n 0
+ 13833.3n 0 13834.3n {vdd} 16666.7n {vdd} 16667.7n 0 18666.7n 0 18667.7n {vdd} 21000n {vdd} 21001n 0
+ 22166.7n 0 22167.7n {vdd} 27000n {vdd} 27001n 0 29333.3n 0 29334.3n {vdd} 30500n {vdd} 30501n 0)

* Strobes at clocks 15 to 17 and 28 to 30 of every row
vstb_p stb_p_in 0 pulse(0 {vdd} {15*clock} 1n 1n {2*clock-1n} {50*clock})
vstb_m stb_m_in 0 pulse(0 {vdd} {28*clock} 1n 1n {2*clock-1n} {50*clock})

* Reset at power-up and again in the fifth row
vrst rst_in 0 pwl(0 0 {2*clock} 0 {2*clock+1n} {vdd} {205*clock} {vdd} {205*clock+1n} 0
+ {210*clock} 0 {210*clock+1n} {vdd})

xbuffer_d d_in 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbuffer_stb_p stb_p_in 0 0 vdd vdd stb_p sky130_fd_sc_hd__buf_2
xbuffer_stb_m stb_m_in 0 0 vdd vdd stb_m sky130_fd_sc_hd__buf_2
xbuffer_rst rst_in 0 0 vdd vdd latch_rst_n sky130_fd_sc_hd__buf_2

xdut vdd 0 d stb_p stb_m latch_rst_n c_plus c_minus event polarity event_latch

* Readout inputs
xload_plus c_plus 0 0 vdd vdd load_plus sky130_fd_sc_hd__inv_1
xload_minus c_minus 0 0 vdd vdd load_minus sky130_fd_sc_hd__inv_1
xload_event event 0 0 vdd vdd load_event sky130_fd_sc_hd__inv_1
xload_polarity polarity 0 0 vdd vdd load_polarity sky130_fd_sc_hd__inv_1

.control
save vdd c_plus c_minus event polarity
tran 1n 35.6u 0 5n

let clock = 1/6e6
let vdd_level = vecmax(v(vdd))
let high = 0.9*vdd_level
let low = 0.1*vdd_level

* Expected values for rows 0 to 3 and after the reset in row 4
compose expect_plus values 1 0 1 0 1
compose expect_minus values 1 0 0 1 0
compose expect_event values 1 1 0 0 0
compose expect_polarity values 0 1 1 1 1
compose sample_clock values 45 95 145 195 212

let errors = 0
let row = 0
while row < 5
  let t = sample_clock[row]*clock
  unlet level_plus level_minus level_event level_polarity
  meas tran level_plus find v(c_plus) at=$&t
  meas tran level_minus find v(c_minus) at=$&t
  meas tran level_event find v(event) at=$&t
  meas tran level_polarity find v(polarity) at=$&t
  let levels = vector(4)
  let levels[0] = level_plus
  let levels[1] = level_minus
  let levels[2] = level_event
  let levels[3] = level_polarity
  let wanted = vector(4)
  let wanted[0] = expect_plus[row]
  let wanted[1] = expect_minus[row]
  let wanted[2] = expect_event[row]
  let wanted[3] = expect_polarity[row]
  let k = 0
  while k < 4
    let bit = -1
    if levels[k] > high
      let bit = 1
    end
    if levels[k] < low
      let bit = 0
    end
    if bit ne wanted[k]
      let errors = errors + 1
    end
    let k = k + 1
  end
  let row = row + 1
end
echo "errors = $&errors"
.endc

.end
