*-------------------------------------------------------------------------------
* angmod_clockgen.spice    Two-phase non-overlapping clock generator
*-------------------------------------------------------------------------------
* Each phase starts from a NOR of the clock and the other phase's delayed
* copy, so it cannot begin before that copy has fallen. The delays come from
* inverters with one slow side, so each phase begins late but ends promptly,
* and each delayed copy ends late but begins with its phase.

.subckt angmod_clockgen vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db

*---------------------------------------------------------------- clock input
XMI1N   clkb      clk       vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.25 throughout, low leakage at ff_hot
XMI1P   clkb      clk       vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS for balanced edges
XMI2N   clkbuf    clkb      vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMI2P   clkbuf    clkb      vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

*-------------------------------------------------------------------- phase 1

* Gate
XMG1NA  enable1   clkb      vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMG1NB  enable1   p2d       vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMG1PA  stack1    clkb      vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
XMG1PB  enable1   p2d       stack1    vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum

* Non-overlap delay
XMA1N   ramp1     enable1   vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, sets non-overlap
XMA1P   ramp1     enable1   vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast pull-up
XMA1C   vss       ramp1     vss       vss sky130_fd_pr__nfet_01v8  W=2    L=1    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ ramp capacitor
XMA1RN  start1    ramp1     vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMA1RP  start1    ramp1     vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMA1SN  drive1b   start1    vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMA1SP  drive1b   start1    vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS
XMA1TN  drive1    drive1b   vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one stage of skew
XMA1TP  drive1    drive1b   vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

* Phase and complement
XMD1N   p1        drive1b   vss       vss sky130_fd_pr__nfet_01v8  W=1    L=0.25 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 40 fF of switch gates
XMD1P   p1        drive1b   vdd       vdd sky130_fd_pr__pfet_01v8  W=2    L=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice NMOS
XMD1BN  p1b       drive1    vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS gates only, light
XMD1BP  p1b       drive1    vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

* Delayed copy
XMB1N   ramp1d    drive1    vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast pull-down
XMB1P   ramp1d    drive1    vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, sets the delay
XMB1C   vss       ramp1d    vss       vss sky130_fd_pr__nfet_01v8  W=2    L=1    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ ramp capacitor
XMB1RN  start1d   ramp1d    vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMB1RP  start1d   ramp1d    vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMB1SN  drive1db  start1d   vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMB1SP  drive1db  start1d   vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS
XMB1TN  drive1d   drive1db  vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one stage of skew
XMB1TP  drive1d   drive1db  vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

* Delayed phase and complement
XME1N   p1d       drive1db  vss       vss sky130_fd_pr__nfet_01v8  W=1    L=0.25 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 20 fF of input-switch gates
XME1P   p1d       drive1db  vdd       vdd sky130_fd_pr__pfet_01v8  W=2    L=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice NMOS
XME1BN  p1db      drive1d   vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS gates only, light
XME1BP  p1db      drive1d   vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

*-------------------------------------------------------------------- phase 2

* Gate
XMG2NA  enable2   clkbuf    vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMG2NB  enable2   p1d       vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMG2PA  stack2    clkbuf    vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
XMG2PB  enable2   p1d       stack2    vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum

* Non-overlap delay
XMA2N   ramp2     enable2   vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, sets non-overlap
XMA2P   ramp2     enable2   vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast pull-up
XMA2C   vss       ramp2     vss       vss sky130_fd_pr__nfet_01v8  W=2    L=1    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ ramp capacitor
XMA2RN  start2    ramp2     vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMA2RP  start2    ramp2     vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMA2SN  drive2b   start2    vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMA2SP  drive2b   start2    vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS
XMA2TN  drive2    drive2b   vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one stage of skew
XMA2TP  drive2    drive2b   vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

* Phase and complement
XMD2N   p2        drive2b   vss       vss sky130_fd_pr__nfet_01v8  W=1    L=0.25 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 30 fF of switch gates
XMD2P   p2        drive2b   vdd       vdd sky130_fd_pr__pfet_01v8  W=2    L=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice NMOS
XMD2BN  p2b       drive2    vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS gates only, light
XMD2BP  p2b       drive2    vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

* Delayed copy
XMB2N   ramp2d    drive2    vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast pull-down
XMB2P   ramp2d    drive2    vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, sets the delay
XMB2C   vss       ramp2d    vss       vss sky130_fd_pr__nfet_01v8  W=2    L=1    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ ramp capacitor
XMB2RN  start2d   ramp2d    vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMB2RP  start2d   ramp2d    vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMB2SN  drive2db  start2d   vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMB2SP  drive2db  start2d   vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS
XMB2TN  drive2d   drive2db  vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one stage of skew
XMB2TP  drive2d   drive2db  vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

* Delayed phase and complement
XME2N   p2d       drive2db  vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DAC logic only, light
XME2P   p2d       drive2db  vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS
XME2BN  p2db      drive2d   vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS gates only, light
XME2BP  p2db      drive2d   vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

.ends angmod_clockgen
