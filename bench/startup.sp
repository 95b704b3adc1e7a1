*-------------------------------------------------------------------------------
* startup.sp    Modulator start-up from a discharged state
*-------------------------------------------------------------------------------
* Every source ramps from 0 V with the supply over 10 us, and every node starts
* at 0 V. Both common modes are sampled at the end of each phase, where the
* switched-capacitor nodes have settled, so the switching kicks inside a phase
* are not counted.

.include $ROOT/cells/angmod_integrator.spice
.include $ROOT/cells/angmod_modulator.spice

.param period = 976.5625n
.param ramp   = 10u
.param cycles = 60
.param tstop  = {cycles*period}
.csparam period_c = {period}
.csparam cycles_c = {cycles}
.csparam vdd_c    = {vdd}

* Supplies and sources, ramped together
vdd   vdd    0 pwl(0 0 {ramp} {vdd})
vdig  vdig   0 pwl(0 0 {ramp} {vdd})
vrefp refp_s 0 pwl(0 0 {ramp} 1.35)
vrefn refn_s 0 pwl(0 0 {ramp} 0.45)
vcm   vcm_s  0 pwl(0 0 {ramp} 0.9)
vinp  inp_s  0 pwl(0 0 {ramp} 0.9)
vinn  inn_s  0 pwl(0 0 {ramp} 0.9)
rrefp refp_s refp 1k
rrefn refn_s refn 1k
rvcm  vcm_s  vcm  1k
rinp  inp_s  inp  10k
rinn  inn_s  inn  10k

* Bias current with its source impedance
ibias vdd ibias 1u
rbias vdd ibias 100meg
cbias vdd ibias 1p

* Clock, gated by the ramping supply
vclk clk_s 0 pulse(0 1.8 {period/2 - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk_g 1k
xclkbuf clk_g 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* Device under test and its load
xdut vdd 0 clk inp inn refp refn vcm ibias bit angmod_modulator
xload clk bit 0 0 vdig vdig q sky130_fd_sc_hd__dfxtp_1

.save v(vdd) v(xdut.outp) v(xdut.outn) v(xdut.sum_p) v(xdut.sum_n) v(vcm)

.tran 5n {tstop} uic

.control
set num_threads=1
run
rusage time

* Supply at 90%
let v90 = 0.9*$&vdd_c
meas tran t_supply when v(vdd)=$&v90 rise=1
if t_supply lt 1e-9
  echo "ERROR supply never reached 90%"
  quit 1
end

* Last end of phase at which either common mode is off by 20 mV or more
let last_bad = 0
let samples = 0
let worst = vector(2)*0
let t_hold = $&period_c*$&cycles_c - 10u
let k = 1
while k lt 2*$&cycles_c
  let t_end = k*$&period_c/2 - 2n
  meas tran m_outp find v(xdut.outp)  at=$&t_end
  meas tran m_outn find v(xdut.outn)  at=$&t_end
  meas tran m_sump find v(xdut.sum_p) at=$&t_end
  meas tran m_sumn find v(xdut.sum_n) at=$&t_end
  meas tran m_vcm  find v(vcm)        at=$&t_end
  let out_error = abs((m_outp + m_outn)/2 - m_vcm)
  let sum_error = abs((m_sump + m_sumn)/2 - m_vcm)
  if out_error ge 0.02
    let last_bad = t_end
  end
  if sum_error ge 0.02
    let last_bad = t_end
  end
  if t_end gt t_hold
    if out_error gt worst[0]
      let worst[0] = out_error
    end
    if sum_error gt worst[1]
      let worst[1] = sum_error
    end
  end
  let samples = samples + 1
  let k = k + 1
end

* The common modes must hold over the last 10 us of the run
let out_cm_error = worst[0]*1e3
let sum_cm_error = worst[1]*1e3
echo "out_cm_error_mv = $&out_cm_error"
echo "sum_cm_error_mv = $&sum_cm_error"
if last_bad gt t_hold
  echo "ERROR common modes still outside 20 mV at $&last_bad s"
  quit 1
end
let settle = (last_bad - t_supply)*1e6
if settle lt 0
  let settle = 0
end
echo "settle_us = $&settle"
rusage time
.endc

.end
