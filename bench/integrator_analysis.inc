*-------------------------------------------------------------------------------
* integrator_analysis.inc    Gain and Tian margins of the integrator loops
*-------------------------------------------------------------------------------

.control
set num_threads=1
set failed = 0

* Every operating point must hold its differential target within 1 mV, and
* the bench's post script refuses one that came from source stepping or a
* transient, which have given false points here. The target is the level
* set by the DC paths plus the OTA's offset, read at the first point. That
* offset must itself be within 1 mV of zero when mismatch is off.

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
  if $state = 0
    let offset = diff
    set out_offset = "$&offset"
  end
  let differr = abs(diff - $out_offset)
  if differr > 1m
    echo "ERROR differential output $&diff V is over 1 mV off $out_offset V (state $state)"
    set failed = 1
  end
  let nominal = $&mismatch_on
  if nominal = 0
    if abs(diff) > 1m
      echo "ERROR differential output $&diff V is over 1 mV off 0 V (state $state)"
      set failed = 1
    end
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
* The dither widens the loop's ±0.6 V to ±0.63 V at 0.9 FS.
alterparam ph2 = 1
alterparam icmac = 0
alterparam vdm = 1
foreach level 0.6 -0.6 0.63 -0.63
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
  let differr = abs(diff - $level - $out_offset)
  if differr > 1m
    echo "ERROR differential output $&diff V is over 1 mV off $level V plus the offset"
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
