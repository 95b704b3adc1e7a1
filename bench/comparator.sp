angmod comparator bench
*-------------------------------------------------------------------------------
* comparator.sp    Comparator offset, decision time and energy
*-------------------------------------------------------------------------------

*------------------------------------------------------------- Parameters

.param vcm      = 0.9
.param vfirst   = 0
.param vsecond  = 0
.param tedge    = 10n
.param tperiod  = 976.5625n
.param tstep    = 700n

.csparam half    = {vdd/2}
.csparam low     = {0.1*vdd}
.csparam high    = {0.9*vdd}
.csparam vsup    = {vdd}
.csparam tread   = {tedge+tperiod/2-20n}
.csparam tstop1  = {tedge+tperiod/2-10n}
.csparam tcheck  = {tedge+tperiod-5n}
.csparam tsettle = {tedge+1.5*tperiod-20n}
.csparam tstop2  = {tedge+2*tperiod+10n}

*------------------------------------------------------------- Supplies

* The comparator has a source of its own, so its charge can be integrated
* apart from the loads.
Vdd   vdd   0 {vdd}
Vload vload 0 {vdd}

*------------------------------------------------------------- Clock

Vclk  clksrc 0 PULSE(0 {vdd} {tedge} 1n 1n {tperiod/2-1n} {tperiod})
Rclk  clksrc clk 1k

*------------------------------------------------------------- Inputs

* Integrator outputs as a 10 kOhm source with the 100 fF output load. The
* differential step to the timed decision falls in the reset phase.
Vinp  inpsrc 0 PWL(0 {vcm+vfirst/2}  {tstep} {vcm+vfirst/2}  {tstep+1n} {vcm+vsecond/2})
Vinn  innsrc 0 PWL(0 {vcm-vfirst/2}  {tstep} {vcm-vfirst/2}  {tstep+1n} {vcm-vsecond/2})
Rinp  inpsrc inp 10k
Rinn  innsrc inn 10k
Cinp  inp 0 100f
Cinn  inn 0 100f

*------------------------------------------------------------- Device under test

Xdut  vdd 0 inp inn clk d db angmod_comparator

*------------------------------------------------------------- Loads

* Decimator input flip-flop
Xff   0 d 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1

* DAC gating logic (estimates)
Cgate_d  d  0 8f
Cgate_db db 0 8f

*------------------------------------------------------------- Analysis

.save v(d) v(clk) i(vdd)

.control
set num_threads=1

* Search state
let window   = 0.05
let lo       = -window
let hi       = window
let mid      = 0
let offset   = 0
let first    = 0
let second   = 0
let sign     = 1
let worst_ns = 0
let worst_fj = 0
let failed   = 0

*------------------------------------------------------------- Offset search

* Each trial is one decision from reset, read near the end of evaluation.
while hi - lo > 10e-6
  let mid = (lo + hi)/2
  alterparam vfirst  = $&mid
  alterparam vsecond = $&mid
  reset
  tran 1n $&tstop1 0 5n
  meas tran dtrial find v(d) at=$&tread
  if dtrial > high
    let hi = mid
  else
    if dtrial < low
      let lo = mid
    else
      echo "ERROR offset trial at $&mid V left d at $&dtrial V"
      let failed = 1
      break
    end
  end
  destroy all
end

* An offset outside the window leaves one bound untouched.
if failed = 0
  if hi = window
    echo "ERROR offset search found no positive decision within +50 mV"
    let failed = 1
  end
  if lo = -window
    echo "ERROR offset search found no negative decision within -50 mV"
    let failed = 1
  end
end

if failed = 0
  let offset = (lo + hi)/2
  let offset_mv = offset*1e3
  echo "offset_mv = $&offset_mv"
end

*------------------------------------------------------------- Timing and energy

* The first decision, 20 mV on the far side of the offset, puts the SR latch
* in the state opposite to the timed one. Energy is that of the timed cycle,
* which always flips the SR latch, and the worse polarity is reported.
foreach polarity 1 -1
  if failed = 0
    let sign   = $polarity
    let first  = offset - sign*0.02
    let second = offset + sign*0.001
    alterparam vfirst  = $&first
    alterparam vsecond = $&second
    reset
    tran 0.1n $&tstop2 0 2n

    let tclk2 = -1
    let tclk3 = -1
    let tcross = -1
    let charge = 1
    meas tran tclk2 when v(clk)=half rise=2
    meas tran tclk3 when v(clk)=half rise=3
    meas tran dbefore find v(d) at=$&tcheck
    meas tran dafter find v(d) at=$&tsettle
    if tclk2 < 0 or tclk3 < 0
      echo "ERROR clock edges not found"
      let failed = 1
    end

    if failed = 0
      if sign > 0
        if dbefore > low or dafter < high
          echo "ERROR d at $&dbefore V before and $&dafter V after the rising decision"
          let failed = 1
        else
          meas tran tcross when v(d)=half rise=1 from=$&tcheck
        end
      else
        if dbefore < high or dafter > low
          echo "ERROR d at $&dbefore V before and $&dafter V after the falling decision"
          let failed = 1
        else
          meas tran tcross when v(d)=half fall=1 from=$&tcheck
        end
      end
    end

    if failed = 0
      if tcross < tclk2
        echo "ERROR no d crossing after the timed edge"
        let failed = 1
      end
    end

    if failed = 0
      let resolve_ns = (tcross - tclk2)*1e9
      meas tran charge integ i(vdd) from=tclk2 to=tclk3
      let energy_fj = -charge*vsup*1e15
      if charge > 0
        echo "ERROR supply charge not found"
        let failed = 1
      end
      echo "polarity $polarity: $&resolve_ns ns, $&energy_fj fJ"
      if resolve_ns > worst_ns
        let worst_ns = resolve_ns
      end
      if energy_fj > worst_fj
        let worst_fj = energy_fj
      end
    end
    destroy all
  end
end

*------------------------------------------------------------- Figures

if failed = 0
  echo "resolve_ns = $&worst_ns"
  echo "energy_fj = $&worst_fj"
end
rusage totalcputime
if failed = 1
  quit 1
end
.endc

.end
