*-------------------------------------------------------------------------------
* angmod_dither.spice    Square-wave dither into the summing nodes
*-------------------------------------------------------------------------------
* A Johnson counter divides the clock by 4 and drives a small capacitor onto
* each summing node in antiphase, which steps the integrator state by about
* a tenth of a full step each way. The counter is clocked by a late copy of p1,
* so every dither edge lands after the comparator has decided and after p2
* has opened, while the summing node holds only Ci.

.subckt angmod_dither vdd vss p1 refp refn sum_p sum_n

*------------------------------------------------------------------ late p1

* Input buffer, so that the long ramp gate does not load p1
XMIN    p1n       p1        vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIP    p1n       p1        vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

* Ramp
XMRP    ramp      p1n       vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, sets the delay
XMRN    ramp      p1n       vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset when p1 falls
XMRC    vss       ramp      vss       vss sky130_fd_pr__nfet_01v8  W=4    L=2    ad=1.16   as=1.16   pd=8.58 ps=8.58 $ ramp capacitor, about 70 fF

* Restore
XMSN    late      ramp      vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMSP    late      ramp      vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMTN    tick      late      vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two flip-flop clocks
XMTP    tick      late      vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

*------------------------------------------------------------ Johnson counter

* Every state of a two-stage Johnson counter lies on its one cycle of four,
* so it needs no reset.
XFA     tick      next      vss       vss       vdd       vdd       linep     linen
+       sky130_fd_sc_hd__dfxbp_1
XFB     tick      linep     vss       vss       vdd       vdd       stage
+       sky130_fd_sc_hd__dfxtp_1
XFI     stage     vss       vss       vdd       vdd       next
+       sky130_fd_sc_hd__inv_1

*---------------------------------------------------------------- line drivers

* Each line swings between refn and refp, so the dither charge follows the
* reference and not the supply. The flip-flop's full-swing outputs turn each
* side fully off: the PMOS source is at most 1.35 V and the NMOS source 0.45 V.
XMLPN   shiftp    linen     refn      vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF load
XMLPP   shiftp    linen     refp      vdd sky130_fd_pr__pfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF load
XMLNN   shiftn    linep     refn      vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF load
XMLNP   shiftn    linep     refp      vdd sky130_fd_pr__pfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF load

*------------------------------------------------------------ dither capacitors

* One MIM plate a side, so Cd tracks Ci over the capacitor corners. At
* 2.35 um square (12.8 fF) the state steps by 0.08 to 0.1 of a full step each
* way (the least at ff_hot), and the output stays within ±0.63 V at 0.9 FS.
XCDP    sum_p     shiftp    sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCDN    sum_n     shiftn    sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35

.ends angmod_dither
