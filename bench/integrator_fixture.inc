*-------------------------------------------------------------------------------
* integrator_fixture.inc    Frozen-switch fixture of the integrator loop benches
*-------------------------------------------------------------------------------
* The including deck adds the integrator's load and the analysis.

.include $ROOT/cells/angmod_integrator.spice

.param ph2   = 1
.param vdiff = 0
.param vdm   = 0
.param idm   = 0
.param vcmac = 0
.param icmac = 0
.csparam mismatch_on = {MC_MM_SWITCH}

vdd vdd 0 {vdd}

*------------------------------------------------------------- Sources

* Bias current with its source impedance
* The operating point is started with the bias pin near its working level.
* Without it, ngspice in the signoff's compatibility mode (hsa) settles at
* ss_cold on a false solution with the pin at -0.46 V and every branch off.
.nodeset v(ibias)=0.7

* Outputs and summing nodes start at vcm, where the DC paths hold them.
* Capacitors are open at DC, so the unit count itself does not enter the
* operating point; but on the redrawn array's extracted netlist (eight Ci
* units, the grounded bands) Newton's path from the default start failed in
* phase 1 at tt and ff_hot: gmin and source stepping ran into a singular
* matrix and the transient fallback ended in NaN.
.nodeset v(outp)=0.9 v(outn)=0.9 v(sum_p)=0.9 v(sum_n)=0.9

* The default 100 Newton iterations ran out at ss_cold on the schematic at
* 0.6 V differential, gmin and source stepping failed, and ngspice fell back
* to a transient operating point far from the circuit's.
.option itl1=1000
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

*------------------------------------------------------------- Integrator

xint vdd 0 inp inn vcm refp refn ibias outp outn sum_p sum_n ota_p ota_n cmfb cmc d db
+ p1 p1b p1d p1db p2 p2b p2d p2db angmod_integrator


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
* sits below the output average by vcm less the ibias pin voltage. The level
* is held at 0.2 V or above. Below ground it turns on the CMFB's open switches,
* which gave the solver a false point with the ibias pin negative.
bcmref cmref 0 v = max(0.5*(v(outp) + v(outn)) + v(ibias) - v(vcm), 0.2)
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
