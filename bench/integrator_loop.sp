integrator_loop.sp
*-------------------------------------------------------------------------------
* integrator_loop.sp    DC gain and loop margins of the integrator
*-------------------------------------------------------------------------------
* The switches are frozen by static clock levels, phase 2 (integrating) first
* and phase 1 (hold) second. Both feedback loops are broken at the
* integrator's split ports, where Tian's probes sit. The summing nodes and
* cmfb have no DC path inside the cell in either state, so the bench alone
* gives them one.

.include $ROOT/cells/angmod_integrator.spice

.param ph2   = 1
.param vdiff = 0
.param vdm   = 0
.param idm   = 0
.param vcmac = 0
.param icmac = 0

vdd vdd 0 {vdd}

*------------------------------------------------------------- Sources

* Bias current with its source impedance
* The operating point is started with the bias pin near its working level.
* Without it, ngspice in the signoff's compatibility mode (hsa) settles at
* ss_cold on a false solution with the pin at -0.46 V and every branch off.
.nodeset v(ibias)=0.7
ibsrc vdd ibias 1u
rbsrc vdd ibias 100meg
cbsrc vdd ibias 1p

* Inputs, references and common mode through their source impedances
vinp  inp_s  0 0.9
vinn  inn_s  0 0.9
vrefp refp_s 0 1.35
vrefn refn_s 0 0.45
vcm   vcm_s  0 0.9
rinp  inp_s  inp  10k
rinn  inn_s  inn  10k
rrefp refp_s refp 1k
rrefn refn_s refn 1k
rvcm  vcm_s  vcm  1k

* Static clock levels, ph2 = 1 for phase 2 and 0 for phase 1
vp1   p1_s   0 {vdd*(1 - ph2)}
vp1b  p1b_s  0 {vdd*ph2}
vp1d  p1d_s  0 {vdd*(1 - ph2)}
vp1db p1db_s 0 {vdd*ph2}
vp2   p2_s   0 {vdd*ph2}
vp2b  p2b_s  0 {vdd*(1 - ph2)}
vp2d  p2d_s  0 {vdd*ph2}
vp2db p2db_s 0 {vdd*(1 - ph2)}
rp1   p1_s   p1   1k
rp1b  p1b_s  p1b  1k
rp1d  p1d_s  p1d  1k
rp1db p1db_s p1db 1k
rp2   p2_s   p2   1k
rp2b  p2b_s  p2b  1k
rp2d  p2d_s  p2d  1k
rp2db p2db_s p2db 1k

* Decision held high
vd  d_s  0 {vdd}
vdb db_s 0 0
rd  d_s  d  1k
rdb db_s db 1k

*------------------------------------------------------------- Integrator and load

xint vdd 0 inp inn vcm refp refn ibias outp outn sum_p sum_n ota_p ota_n cmfb cmc d db
+ p1 p1b p1d p1db p2 p2b p2d p2db angmod_integrator

* The comparator loads the outputs. Its decision goes to nodes of its own, so
* that it cannot fight the static d of the DAC.
xcmp vdd 0 outp outn p1 dq dqb angmod_comparator

*------------------------------------------------------------- DC paths

* Each path is a 1 TH inductor, over 6 TOhm from 1 Hz up, so it loads no
* loop in the sweep. A 1 TOhm resistor is not used because the frozen
* switches leak about 1 pA into the summing nodes and cmfb, which it would
* turn into a volt of error.

* Differential level: each summing node follows its output less half of vdiff
ldcp outp setp 1e12
vsetp setp sum_p {vdiff/2}
ldcn outn setn 1e12
vsetn setn sum_n {-vdiff/2}

* Common-mode level: the balance of the switched-capacitor CMFB, where cmfb
* sits below the output average by vcm less the ibias pin voltage
bcmref cmref 0 v = 0.5*(v(outp) + v(outn)) + v(ibias) - v(vcm)
ldcc cmref cmfb 1e12

*------------------------------------------------------------- Tian probes

* Differential probe, both sides in antiphase
vprp sum_p ota_p dc 0 ac {vdm/2}
vprn sum_n ota_n dc 0 ac {-vdm/2}
iprp 0 ota_p dc 0 ac {idm/2}
iprn 0 ota_n dc 0 ac {-idm/2}

* Common-mode probe
vprc cmfb cmc dc 0 ac {vcmac}
iprc 0 cmc dc 0 ac {icmac}

.save v(outp) v(outn) v(sum_p) v(sum_n) v(ota_p) v(ota_n) v(cmfb) v(cmc) v(vcm)
+ i(vprp) i(vprn) i(vprc)

.control
set num_threads=1
set failed = 0

* Margins and operating point in phase 2 (state 0), then phase 1 (state 1).
* Results are kept in variables because each analysis opens a new plot.
foreach state 0 1

  if $state = 1
    alterparam ph2 = 0
  end

  * Differential loop, voltage then current injection
  alterparam vdm = 1
  alterparam idm = 0
  alterparam vcmac = 0
  alterparam icmac = 0
  reset
  let cmerr = 1
  op
  let cm = 0.5*(v(outp) + v(outn))
  let diff = v(outp) - v(outn)
  let cmerr = abs(cm - v(vcm))
  if $state = 0
    set out_cm = "$&cm"
    set out_diff = "$&diff"
  end
  if cmerr > 5m
    echo "ERROR output common mode $&cm V is not within 5 mV of vcm (state $state)"
    set failed = 1
  end

  ac dec 20 1 10g
  set vplot = $curplot
  let vy = v(sum_p) - v(sum_n)
  let vx = v(ota_p) - v(ota_n)
  let adm = abs((v(outp) - v(outn))/vx)
  let a0 = adm[0]
  if $state = 0
    set gain_mid = "$&a0"
    echo "info: DC gain $&a0 at the operating point"
  end
  alterparam vdm = 0
  alterparam idm = 1
  reset
  ac dec 20 1 10g
  let iv = i(vprp) - i(vprn)
  let tv = -{$vplot}.vy/{$vplot}.vx
  let ti = -iv/(iv + 1)
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let freq = real(frequency)
  let fcross = 0
  let phcross = 0
  let k = length(tdb) - 2
  while k >= 0
    if tdb[k] > 0
      if tdb[k+1] <= 0
        let w = tdb[k]/(tdb[k] - tdb[k+1])
        let fcross = freq[k]*(freq[k+1]/freq[k])^w
        let phcross = tph[k] + w*(tph[k+1] - tph[k])
        break
      end
    end
    let k = k - 1
  end
  if fcross > 0
    let margin = 180 + phcross
    set pm_diff_$state = "$&margin"
    echo "info: differential crossing at $&fcross Hz, state $state"
  else
    echo "ERROR differential loop gain does not cross 0 dB (state $state)"
    set failed = 1
  end

  * Common-mode loop, voltage then current injection
  alterparam idm = 0
  alterparam vcmac = 1
  reset
  ac dec 20 1 10g
  set vplot = $curplot
  let vy = v(cmfb)
  let vx = v(cmc)
  alterparam vcmac = 0
  alterparam icmac = 1
  reset
  ac dec 20 1 10g
  let iv = i(vprc)
  let tv = -{$vplot}.vy/{$vplot}.vx
  let ti = -iv/(iv + 1)
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let freq = real(frequency)
  let fcross = 0
  let phcross = 0
  let k = length(tdb) - 2
  while k >= 0
    if tdb[k] > 0
      if tdb[k+1] <= 0
        let w = tdb[k]/(tdb[k] - tdb[k+1])
        let fcross = freq[k]*(freq[k+1]/freq[k])^w
        let phcross = tph[k] + w*(tph[k+1] - tph[k])
        break
      end
    end
    let k = k - 1
  end
  if fcross > 0
    let margin = 180 + phcross
    set pm_cm_$state = "$&margin"
    echo "info: common-mode crossing at $&fcross Hz, state $state"
  else
    echo "ERROR common-mode loop gain does not cross 0 dB (state $state)"
    set failed = 1
  end

end

* DC gain at the edges of the designed swing, phase 2
alterparam ph2 = 1
alterparam icmac = 0
alterparam vdm = 1
foreach level 0.6 -0.6
  alterparam vdiff = $level
  reset
  let cmerr = 1
  op
  let cm = 0.5*(v(outp) + v(outn))
  let diff = v(outp) - v(outn)
  let cmerr = abs(cm - v(vcm))
  echo "info: output $&diff V differential at $&cm V common mode"
  if cmerr > 5m
    echo "ERROR output common mode $&cm V is not within 5 mV of vcm (differential $level V)"
    set failed = 1
  end
  ac dec 1 1 10
  let adm = abs((v(outp) - v(outn))/(v(ota_p) - v(ota_n)))
  let a0 = adm[0]
  echo "info: DC gain $&a0 at $level V differential"
  let aleast = $gain_mid
  if a0 < aleast
    set gain_mid = "$&a0"
  end
end

if $failed = 1
  echo "ERROR integrator loop bench failed, no figures printed"
  rusage time
  quit 1
end

let gain_db = db($gain_mid)
echo "gain_db = $&gain_db"
echo "phase_margin_deg = $pm_diff_0"
echo "cm_phase_margin_deg = $pm_cm_0"
echo "hold_phase_margin_deg = $pm_diff_1"
echo "hold_cm_phase_margin_deg = $pm_cm_1"
echo "out_cm_v = $out_cm"
echo "out_diff_v = $out_diff"
rusage time
quit 0
.endc

.end
