angmod clock generator on its own
*-------------------------------------------------------------------------------
* clockgen_alone.sp    Drawn clock generator under the integrator's load
*-------------------------------------------------------------------------------

.include $ROOT/cells/angmod_sampler.spice
.include $ROOT/cells/angmod_dac.spice
.include $ROOT/cells/angmod_caps.spice

*------------------------------------------------------------- Parameters

.param tperiod = 976.5625n
.param tedge   = 1n
.param tstart  = 10n

.csparam half    = {vdd/2}
.csparam vsup    = {vdd}
.csparam period  = {tperiod}
.csparam tbegin  = {tstart + tperiod - 20n}
.csparam tend    = {tstart + 3*tperiod - 20n}

*------------------------------------------------------------- Supplies

* The loads have their own supply, so the generator's power holds their
* drive but not their own current.
Vdd   vdd   0 {vdd}
Vload vload 0 {vdd}

*------------------------------------------------------------- Clock

Vclk  clksrc 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
Rclk  clksrc clk 1k

*------------------------------------------------------------- Device under test

Xdut  vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db angmod_clockgen

*------------------------------------------------------------- Loads

* Sampler, DAC and capacitors at their working levels
Vinp  inpsrc  0 1.0
Vinn  innsrc  0 0.8
Vcm   vcmsrc  0 0.9
Vrefp refpsrc 0 1.35
Vrefn refnsrc 0 0.45
Rinp  inpsrc  inp  10k
Rinn  innsrc  inn  10k
Rcm   vcmsrc  vcm  1k
Rrefp refpsrc refp 1k
Rrefn refnsrc refn 1k
Vd    d  0 {vdd}
Vdb   db 0 0

Xsampler vload 0 inp inn vcm botp botn topp topn vcm vcm p1 p1b p1d p1db p2 p2b angmod_sampler
Xdac     vload 0 refp refn botp botn d db p2d p2db angmod_dac
Xcaps    topp topn botp botn vcm vcm vcm vcm angmod_caps

* Comparator clock and CMFB switches (estimates)
Ccomp  p1  0 10f
Ccm1   p1  0 8f
Ccm1b  p1b 0 8f
Ccm2   p2  0 8f
Ccm2b  p2b 0 8f

*------------------------------------------------------------- Analysis

.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(vdd)

.control
set num_threads=1
let tstop = $&tend + 10n
tran 0.1n $&tstop

* Edges of one period from the second rising clock edge. Every time starts
* negative, so that a measure that misses its event is caught.
let t_p1_fall   = -1
let t_p1d_fall  = -1
let t_p2_rise   = -1
let t_p2d_rise  = -1
let t_p2_fall   = -1
let t_p2d_fall  = -1
let t_p1_rise   = -1
let t_p1d_rise  = -1
let t_p2b_fall  = -1
let t_p2b_rise  = -1
meas tran t_p1_fall   when v(p1)=$&half   fall=1 from=$&tbegin
meas tran t_p1d_fall  when v(p1d)=$&half  fall=1 from=$&tbegin
meas tran t_p2_rise   when v(p2)=$&half   rise=1 from=$&tbegin
meas tran t_p2d_rise  when v(p2d)=$&half  rise=1 from=$&tbegin
meas tran t_p2b_fall  when v(p2b)=$&half  fall=1 from=$&tbegin
meas tran t_p2_fall   when v(p2)=$&half   fall=1 from=$&tbegin
meas tran t_p2d_fall  when v(p2d)=$&half  fall=1 from=$&tbegin
meas tran t_p2b_rise  when v(p2b)=$&half  rise=1 from=$&tbegin
meas tran t_p1_rise   when v(p1)=$&half   rise=1 from=$&tbegin
meas tran t_p1d_rise  when v(p1d)=$&half  rise=1 from=$&tbegin

let found = (t_p1_fall gt 0) & (t_p1d_fall gt 0) & (t_p2_rise gt 0) & (t_p2d_rise gt 0)
let found = found & (t_p2_fall gt 0) & (t_p2d_fall gt 0) & (t_p1_rise gt 0) & (t_p1d_rise gt 0)
let found = found & (t_p2b_fall gt 0) & (t_p2b_rise gt 0)
if found = 0
  echo "ERROR a phase edge was not found"
  quit 1
end

let in_order = (t_p1_rise gt t_p2_fall) & (t_p1_fall gt t_p1_rise) & (t_p2_rise gt t_p1_fall)
if in_order = 0
  echo "ERROR phase edges out of order"
  quit 1
end

* Non-overlap, both transitions. The least and greatest of two times are
* written out, because min() and max() here reduce a single vector.
let first_2  = (t_p2_rise + t_p2d_rise - abs(t_p2_rise - t_p2d_rise))/2
let last_1   = (t_p1_fall + t_p1d_fall + abs(t_p1_fall - t_p1d_fall))/2
let first_1  = (t_p1_rise + t_p1d_rise - abs(t_p1_rise - t_p1d_rise))/2
let last_2   = (t_p2_fall + t_p2d_fall + abs(t_p2_fall - t_p2d_fall))/2
let gap_12   = first_2 - last_1
let gap_21   = first_1 - last_2
let nonoverlap = 1e9*(gap_12 + gap_21 - abs(gap_12 - gap_21))/2

* Delayed phases at their falling edges
let delay_1 = t_p1d_fall - t_p1_fall
let delay_2 = t_p2d_fall - t_p2_fall
let delay = 1e9*(delay_1 + delay_2 - abs(delay_1 - delay_2))/2

* Summing-node switch pair, complement against phase (positive when p2b is late)
let skew_fall = 1e9*(t_p2b_rise - t_p2_fall)
let skew_rise = 1e9*(t_p2b_fall - t_p2_rise)
let skew = (abs(skew_fall) + abs(skew_rise) + abs(abs(skew_fall) - abs(skew_rise)))/2

* Supply power over two whole periods
let q_supply = 1
meas tran q_supply integ i(vdd) from=$&tbegin to=$&tend
if q_supply ge 0
  echo "ERROR supply charge not measured"
  quit 1
end
let power = -1e6*q_supply*$&vsup/(2*$&period)

echo "nonoverlap_ns = $&nonoverlap"
echo "delay_ns = $&delay"
echo "p2_skew_fall_ns = $&skew_fall"
echo "p2_skew_rise_ns = $&skew_rise"
echo "p2_skew_ns = $&skew"
echo "power_uw = $&power"
rusage time
.endc

.end
