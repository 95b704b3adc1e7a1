*-------------------------------------------------------------------------------
* modulator_run.inc    Modulator testbench body for the mean benches
*-------------------------------------------------------------------------------
* The including deck sets count (counted bits) and xin where the sign-off
* tool does not.

.include $ROOT/cells/angmod_integrator.spice
.include $ROOT/cells/angmod_modulator.spice

.param period   = 976.5625n
.param settle   = 32
.param edges    = {settle + count + 1}
.param tstop    = {period/2 + (edges - 1)*period + period/2}
.csparam period_c = {period}
.csparam settle_c = {settle}
.csparam count_c  = {count}
.csparam edges_c  = {edges}
.csparam tstop_c  = {tstop}
.csparam xin_c    = {xin}
.csparam vdd_c    = {vdd}

* Supplies
* The flip-flop that loads bit has its own supply, so the modulator's power
* excludes it.
vdd  vdd  0 {vdd}
vdig vdig 0 {vdd}

* Bias current with its source impedance
ibias vdd ibias 1u
rbias vdd ibias 100meg
cbias vdd ibias 1p

* Input, reference and common mode through their source impedances
vinp inp_s 0 {0.9 + xin*0.45}
vinn inn_s 0 {0.9 - xin*0.45}
rinp inp_s inp 10k
rinn inn_s inn 10k
vrefp refp_s 0 1.35
vrefn refn_s 0 0.45
vcm   vcm_s  0 0.9
rrefp refp_s refp 1k
rrefn refn_s refn 1k
rvcm  vcm_s  vcm  1k

* Clock, rising edges at period/2 + k*period
vclk clk_s 0 pulse(0 {vdd} {period/2 - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 1k

* Device under test and its load
xdut vdd 0 clk inp inn refp refn vcm ibias bit angmod_modulator
xload clk bit 0 0 vdig vdig q sky130_fd_sc_hd__dfxtp_1

* Start state
* Both the SR latch and the integrator start off a tie, so that no run rests
* on a metastable point.
.ic v(bit)=0 v(xdut.db)={vdd} v(xdut.outp)=0.9005 v(xdut.outn)=0.8995
+ v(xdut.sum_p)=0.9 v(xdut.sum_n)=0.9

.save v(clk) v(bit) v(xdut.db) v(q) v(xdut.outp) v(xdut.outn)
+ i(vdd) i(vrefp) i(vrefn) i(vcm)

* The internal step is held to 2 ns. At the 10 ns print step alone the
* solver flipped the load flip-flop's master latch in some cycles once the
* dither was extracted, with the decisions and states unchanged.
.tran 10n {tstop} 0 2n

.control
set num_threads=1
run
rusage time

* Per-edge samples
let edge_time    = vector($&edges_c)
let captured     = vector($&edges_c)
let decision     = vector($&edges_c)
let state        = vector($&edges_c)
let bit_at_edge  = vector($&edges_c)
let bitb_at_edge = vector($&edges_c)
let xin   = vector($&edges_c)*0 + $&xin_c
let vdd   = vector($&edges_c)*0 + $&vdd_c
let k = 0
while k lt $&edges_c
  let t_edge  = $&period_c/2 + k*$&period_c
  let t_phase = t_edge + $&period_c/4
  meas tran m_bit    find v(bit)        at=$&t_edge
  meas tran m_bitb   find v(xdut.db)    at=$&t_edge
  meas tran m_q      find v(q)          at=$&t_phase
  meas tran m_d      find v(bit)        at=$&t_phase
  meas tran m_outp   find v(xdut.outp)  at=$&t_phase
  meas tran m_outn   find v(xdut.outn)  at=$&t_phase
  let edge_time[k]    = t_edge
  let bit_at_edge[k]  = m_bit
  let bitb_at_edge[k] = m_bitb
  let captured[k]     = m_q
  let decision[k]     = m_d
  let state[k]        = m_outp - m_outn
  let k = k + 1
end

* Power over the counted cycles
let t_from = $&period_c/2 + $&settle_c*$&period_c
let t_to   = t_from + $&count_c*$&period_c
meas tran i_vdd   avg i(vdd)   from=$&t_from to=$&t_to
meas tran i_refp  avg i(vrefp) from=$&t_from to=$&t_to
meas tran i_refn  avg i(vrefn) from=$&t_from to=$&t_to
meas tran i_vcm   avg i(vcm)   from=$&t_from to=$&t_to
let power = -$&vdd_c*i_vdd + abs(1.35*i_refp) + abs(0.45*i_refn) + abs(0.9*i_vcm)
let power_uw_v = power*1e6
echo "power_uw = $&power_uw_v"

setplot new
let edge_time    = tran1.edge_time
let captured     = tran1.captured
let decision     = tran1.decision
let state        = tran1.state
let bit_at_edge  = tran1.bit_at_edge
let bitb_at_edge = tran1.bitb_at_edge
let xin          = tran1.xin
let vdd          = tran1.vdd
set wr_singlescale
set wr_vecnames
wrdata record.txt edge_time decision captured state bit_at_edge bitb_at_edge xin vdd
rusage time
.endc


