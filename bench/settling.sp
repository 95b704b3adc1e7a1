*-------------------------------------------------------------------------------
* settling.sp    Sampling and integration step settling
*-------------------------------------------------------------------------------
* One sequence of phase 2, phase 1 and phase 2 through the real clock
* generator, sampler and DAC, with d held high. The first phase 2 only sets
* the bottom plates to the references. Each step is read where its phase
* opens and compared with the same step in a phase ten times longer. The
* dither makes its step in phase 1, in the direction of the integration step
* that follows, so the output reaches its furthest level.

.include $ROOT/cells/angmod_integrator.spice

.param period = 976.5625n
.param stretch1 = 1
.param stretch2 = 1
.param xin = -0.95
.param t_rise1 = {period/2}
.param t_fall1 = {t_rise1 + stretch1*period/2}
.param t_rise2 = {t_fall1 + stretch2*period/2}
.csparam vdd_c = {vdd}
.csparam period_c = {period}
.csparam t_rise1_c = {t_rise1}

vdd  vdd  0 {vdd}
vdig vdig 0 {vdd}

* Bias current with its source impedance
ibias vdd ibias 1u
rbias vdd ibias 100meg
cbias vdd ibias 1p

* Input, reference and common mode through their source impedances
vinp  inp_s  0 {0.9 + {xin}*0.45}
vinn  inn_s  0 {0.9 - {xin}*0.45}
vrefp refp_s 0 1.35
vrefn refn_s 0 0.45
vcm   vcm_s  0 0.9
rinp  inp_s  inp  10k
rinn  inn_s  inn  10k
rrefp refp_s refp 1k
rrefn refn_s refn 1k
rvcm  vcm_s  vcm  1k

* Decision held high by the bench through the SR latch's drive strength
vd  d_s  0 {vdd}
vdb db_s 0 0
rd  d_s  d  1k
rdb db_s db 1k

* Clock: phase 2, phase 1, phase 2
vclk clk_s 0 pwl(0 0 {t_rise1 - 0.5n} 0 {t_rise1 + 0.5n} {vdd}
+ {t_fall1 - 0.5n} {vdd} {t_fall1 + 0.5n} 0 {t_rise2 - 0.5n} 0 {t_rise2 + 0.5n} {vdd})
rclk clk_s clk 1k

xclockgen vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db angmod_clockgen
xint vdd 0 inp inn vcm refp refn ibias outp outn sum_p sum_n sum_p sum_n cmc cmc d db
+ p1 p1b p1d p1db p2 p2b p2d p2db angmod_integrator
xcmp vdd 0 outp outn p1 dc dcb angmod_comparator
xload clk dc 0 0 vdig vdig q sky130_fd_sc_hd__dfxtp_1
xdither vdd 0 p1 p2 refp refn sum_p sum_n angmod_dither

.param cm_start = 0.7
.ic v(outp)=0.9005 v(outn)=0.8995 v(sum_p)=0.9 v(sum_n)=0.9 v(cmc)={cm_start}
.nodeset v(ibias)=0.7

* Both counter stages start low, so linep rises in the first phase 1 and
* steps the differential state down. The slave latches' storage node is
* xlas.a_560_47# in the kit cell and xlas_a_560_47 in the extracted dither,
* so both names are given, as nodesets with plain values: ngspice skips such
* a nodeset on a node that the netlist lacks, where a missing .ic node voids
* the run. The model bench puts an .ic on the one name in its place, so that
* it can start the counter either way.
.nodeset v(xdither.xlas.a_560_47#)=0 v(xdither.xlbs.a_560_47#)=0
+ v(xdither.xlas_a_560_47)=0 v(xdither.xlbs_a_560_47)=0

.save v(ibias) v(p1) v(p2) v(outp) v(outn) v(xint.botp) v(xint.topp) v(xint.botn) v(xint.topn) v(xdither.linep)


.control
set num_threads=1
let half = $&vdd_c/2
let edge = $&vdd_c/20
let tstop = 10.5*$&period_c + 50n
let results = vector(6)
let extremes = vector(4)
let dither = vector(2)
let phase1 = vector(2)
let run = 0

* Start the CMFB at its balance
* Its sense capacitors have no DC path, so the operating point leaves their
* charge undefined. The balance puts cmc at the ibias diode's voltage.
op
let bias = v(ibias)
set cm_level = "$&bias"
alterparam cm_start = $cm_level
reset

* Runs: normal phases, then each phase ten times longer
while run lt 2
  if run = 1
    alterparam stretch1 = 10
    alterparam stretch2 = 10
    reset
  end
  tran 1n $&tstop
  meas tran t_p1 when v(p1)=$&half fall=1
  meas tran t_p2 when v(p2)=$&half fall=2
  if t_p1 lt 1e-9
    echo "ERROR p1 did not open"
    quit 1
  end
  if t_p2 lt t_p1
    echo "ERROR p2 did not open after p1"
    quit 1
  end

  * Sampled charge
  * It is read once p1 and p1d have opened and their switch charge has
  * settled, just before p2 starts to close.
  meas tran t_sampled when v(p2)=$&edge rise=1 td=$&t_p1
  if t_sampled lt t_p1
    echo "ERROR p2 did not close after p1"
    quit 1
  end
  meas tran m_botp find v(xint.botp) at=$&t_sampled
  meas tran m_topp find v(xint.topp) at=$&t_sampled
  meas tran m_botn find v(xint.botn) at=$&t_sampled
  meas tran m_topn find v(xint.topn) at=$&t_sampled
  meas tran m_outp find v(outp) at=$&t_p2
  meas tran m_outn find v(outn) at=$&t_p2
  let t_before = $&t_rise1_c
  meas tran m_botp0 find v(xint.botp) at=$&t_before
  meas tran m_topp0 find v(xint.topp) at=$&t_before
  meas tran m_botn0 find v(xint.botn) at=$&t_before
  meas tran m_topn0 find v(xint.topn) at=$&t_before
  meas tran m_start find v(outp) at=$&t_p1
  meas tran m_startn find v(outn) at=$&t_p1
  meas tran t_line when v(xdither.linep)=$&half rise=1
  if t_line lt t_before
    echo "ERROR the dither did not step in phase 1"
    quit 1
  end
  if t_line gt t_p1
    echo "ERROR the dither did not step in phase 1"
    quit 1
  end
  let t_hold = t_line - 2n
  meas tran m_holdp find v(outp) at=$&t_hold
  meas tran m_holdn find v(outn) at=$&t_hold
  let dither[run] = (m_start - m_startn) - (m_holdp - m_holdn)
  let results[2*run]   = (m_botp - m_topp) - (m_botn - m_topn)
  let results[2*run+1] = (m_outp - m_outn) - (m_start - m_startn)
  if run = 1
    let results[4] = (m_botp0 - m_topp0) - (m_botn0 - m_topn0)
  end
  if run = 0

    * Decision input against the settled state
    * The comparator fires on p1's second rise. Its input is read from just
    * before that edge until 10 ns after it, beyond the slowest decision.
    meas tran t_decide when v(p1)=$&half rise=2
    if t_decide lt t_p2
      echo "ERROR p1 did not rise after the integration step"
      quit 1
    end
    let settled = m_outp - m_outn

    * Phase-1 state step
    * The second phase 1 has no dither edge, so the state's move from just
    * before p1 rises to the end of a normal phase 1 is what phase 1 itself
    * does: bottom-plate coupling, kickback and the CMFB refresh.
    let t_held = t_decide - 1n
    let t_late = t_decide + $&period_c/2 - 40n
    meas tran m_heldp find v(outp) at=$&t_held
    meas tran m_heldn find v(outn) at=$&t_held
    meas tran m_latep find v(outp) at=$&t_late
    meas tran m_laten find v(outn) at=$&t_late
    let phase1[0] = 1000*abs((m_latep - m_laten) - (m_heldp - m_heldn))
    let seen = (v(outp) - v(outn))/settled
    let t_from = t_decide - 2n
    let t_to = t_decide + 10n
    meas tran m_seen min seen from=$&t_from to=$&t_to
    let phase1[1] = m_seen
    meas tran out_max max v(outp) from=$&t_p1 to=$&t_p2
    meas tran out_min min v(outp) from=$&t_p1 to=$&t_p2
    meas tran outn_max max v(outn) from=$&t_p1 to=$&t_p2
    meas tran outn_min min v(outn) from=$&t_p1 to=$&t_p2
    let extremes[0] = out_max
    let extremes[1] = outn_max
    let extremes[2] = out_min
    let extremes[3] = outn_min
  end
  let run = run + 1
end

let sampled = results[2] - results[4]
let integrated = results[3]
let sampling_error = 100*abs(results[0] - results[2])/abs(sampled)
let integration_error = 100*abs(results[1] - results[3])/abs(results[3])
echo "sampled_v = $&sampled"
echo "step_v = $&integrated"
echo "cm_start_v = $cm_level"
echo "sampling_error_pct = $&sampling_error"
echo "integration_error_pct = $&integration_error"
let out_high = (extremes[0] + extremes[1] + abs(extremes[0] - extremes[1]))/2
let out_low = (extremes[2] + extremes[3] - abs(extremes[2] - extremes[3]))/2
echo "out_high_v = $&out_high"
let dither_step = dither[1]
let dither_error = 100*abs(dither[0] - dither[1])/abs(dither[1])
let dither_delay = (t_line - t_before)*1e9
echo "dither_change_v = $&dither_step"
echo "dither_error_pct = $&dither_error"
echo "dither_delay_ns = $&dither_delay"
echo "out_low_v = $&out_low"
let hold_step = phase1[0]
let decision_ratio = phase1[1]
echo "hold_step_mv = $&hold_step"
echo "decision_ratio = $&decision_ratio"
rusage time
.endc

.end
