angmod dither on its own
*-------------------------------------------------------------------------------
* dither_alone.sp    Dither state step and line delay
*-------------------------------------------------------------------------------
* The summing nodes are held at vcm, as the OTA holds them in phase 1, and
* the charge of each line edge is read in their sources. Ci is eight units of
* the integrator's array at the same corner, so the step follows the
* capacitor corner as it does in the loop.

.include $ROOT/cells/angmod_clockgen.spice

*------------------------------------------------------------- Parameters

.param tperiod = 976.5625n
.param tedge   = 1n
.param tstart  = 10n

.csparam half    = {vdd/2}
.csparam tbegin  = {tstart + 1.5*tperiod}
.csparam tcount  = {tstart + 17.5*tperiod}
.csparam tstop   = {tstart + 18*tperiod}
.csparam window  = 400n

*------------------------------------------------------------- Supplies and sources

Vdd   vdd   0 {vdd}

Vrefp refpsrc 0 1.35
Vrefn refnsrc 0 0.45
Rrefp refpsrc refp 1k
Rrefn refnsrc refn 1k

* Summing nodes at vcm, with the OTA's settling as a series resistance
Vsump sumpsrc 0 0.9
Vsumn sumnsrc 0 0.9
Rsump sumpsrc sum_p 1k
Rsumn sumnsrc sum_n 1k

*------------------------------------------------------------- Clock and phases

Vclk  clksrc 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
Rclk  clksrc clk 1k

Xclockgen vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db angmod_clockgen

* The integrator's switch gates and the comparator clock (estimates)
Cp1   p1   0 58f
Cp1b  p1b  0 16f
Cp1d  p1d  0 20f
Cp1db p1db 0 16f
Cp2   p2   0 38f
Cp2b  p2b  0 16f
Cp2d  p2d  0 10f
Cp2db p2db 0 16f

*------------------------------------------------------------- Device under test

Xdut  vdd 0 p1 p2 refp refn sum_p sum_n angmod_dither

*------------------------------------------------------------- Ci at the corner

Vci   cisrc 0 PULSE(0 0.9 {tstart} {tedge} {tedge} 1 2)
Rci   cisrc cibottom 1k
Vcit  citop 0 0
XCI1  citop cibottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCI2  citop cibottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCI3  citop cibottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCI4  citop cibottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCI5  citop cibottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCI6  citop cibottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCI7  citop cibottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCI8  citop cibottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

*------------------------------------------------------------- Analysis

.save v(p1) v(xdut.shiftp) i(vsump) i(vsumn) i(vcit)

.control
set num_threads=1
tran 0.2n $&tstop

* Ci from the charge of a 0.9 V step
let q_ci = 0
meas tran q_ci integ i(vcit) from=0 to=$&tbegin
let ci = abs(q_ci)/0.9
if ci lt 100f
  echo "ERROR Ci not measured"
  quit 1
end

* Edges of the line over the 16 clocks after the first one and a half. The
* counter's square wave of 4 clocks gives 8; a counter that stops gives none
* and one that only swaps its two stages gives 16.
let line_edges = 0
let k = 1
while k le 24
  let t_cross = -1
  meas tran t_cross when v(xdut.shiftp)=$&half cross=$&k from=$&tbegin to=$&tcount
  if t_cross gt 0
    let line_edges = line_edges + 1
  end
  let k = k + 1
end
echo "line_edges = $&line_edges"

* The steps and the delay are read only where the line moved. Where it did
* not, the bench prints no step figure, so that those rows give no value.
if line_edges lt 2
  echo "no step read: the line made $&line_edges edges in 16 clocks"
  quit 0
end

* Line edges after the first clock, and the p1 rise before each
let t_up = -1
let t_down = -1
meas tran t_up   when v(xdut.shiftp)=0.9 rise=1 from=$&tbegin
meas tran t_down when v(xdut.shiftp)=0.9 fall=1 from=$&tbegin
if (t_up lt 0) | (t_down lt 0)
  echo "ERROR a line edge was not found"
  quit 1
end
let t_p1_up = -1
let t_p1_down = -1
meas tran t_p1_up   when v(p1)=$&half rise=last from=$&tbegin to=t_up
meas tran t_p1_down when v(p1)=$&half rise=last from=$&tbegin to=t_down
if (t_p1_up lt 0) | (t_p1_down lt 0)
  echo "ERROR no p1 edge before a line edge"
  quit 1
end

* Charge into each summing node over phase 1, from just after p1 rises
let q_p_up = 0
let q_n_up = 0
let q_p_down = 0
let q_n_down = 0
let start_up = t_p1_up + 2n
let end_up = t_p1_up + $&window
let start_down = t_p1_down + 2n
let end_down = t_p1_down + $&window
meas tran q_p_up   integ i(vsump) from=$&start_up   to=$&end_up
meas tran q_n_up   integ i(vsumn) from=$&start_up   to=$&end_up
meas tran q_p_down integ i(vsump) from=$&start_down to=$&end_down
meas tran q_n_down integ i(vsumn) from=$&start_down to=$&end_down

* State step of each edge, differential, in mV
let step_up   = 1e3*((q_p_up - q_n_up)/ci)
let step_down = 1e3*((q_p_down - q_n_down)/ci)
if step_up*step_down ge 0
  echo "ERROR the two line edges did not step the state in opposite directions"
  quit 1
end
let size_up = abs(step_up)
let size_down = abs(step_down)
let step = (size_up + size_down - abs(size_up - size_down))/2
let step_max = (size_up + size_down + abs(size_up - size_down))/2

* Line delay after p1 rises
let delay_up = 1e9*(t_up - t_p1_up)
let delay_down = 1e9*(t_down - t_p1_down)
let edge_delay = (delay_up + delay_down - abs(delay_up - delay_down))/2

let ci_ff = 1e15*ci
echo "ci_ff = $&ci_ff"
echo "step_up_mv = $&step_up"
echo "step_down_mv = $&step_down"
echo "step_mv = $&step"
echo "step_max_mv = $&step_max"
echo "delay_up_ns = $&delay_up"
echo "delay_down_ns = $&delay_down"
echo "edge_delay_ns = $&edge_delay"
rusage time
.endc

.end
