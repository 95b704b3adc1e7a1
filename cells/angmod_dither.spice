*-------------------------------------------------------------------------------
* angmod_dither.spice    Square-wave dither into the summing nodes
*-------------------------------------------------------------------------------
* A Johnson counter of latches on the two clock phases divides the clock by
* 4 and drives a small capacitor onto each summing node in antiphase, which
* steps the integrator state by about 0.10 of a full step each way. The
* counter moves as p1 rises, and a slow inverter delays the line by tens of
* nanoseconds, so every dither edge lands after the comparator has decided
* and after p2 has opened, while the summing node holds only Ci.

.subckt angmod_dither vdd vss p1 p2 refp refn sum_p sum_n

*------------------------------------------------------------ Johnson counter

* Masters open in phase 2 and slaves in phase 1, so the phases' non-overlap
* keeps every stage from taking a value that changes at the same edge. Flip-
* flops on one late clock skipped states in the modulator. Every state of the
* pair lies on its one cycle of four, so it needs no reset.
XLAM    next      p2        vss       vss       vdd       vdd       firstm
+       sky130_fd_sc_hd__dlxtp_1
XLAS    firstm    p1        vss       vss       vdd       vdd       first
+       sky130_fd_sc_hd__dlxtp_1
XLBM    first     p2        vss       vss       vdd       vdd       secondm
+       sky130_fd_sc_hd__dlxtp_1
XLBS    secondm   p1        vss       vss       vdd       vdd       second
+       sky130_fd_sc_hd__dlxtp_1
XLI     second    vss       vss       vdd       vdd       next
+       sky130_fd_sc_hd__inv_1

*------------------------------------------------------------ line delay

* Ramp, slow both ways
XMRN    ramp      first     vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, sets the delay
XMRP    ramp      first     vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=6    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about as slow
XMRC    vss       ramp      vss       vss sky130_fd_pr__nfet_01v8  W=4    L=2    ad=1.16   as=1.16   pd=8.58 ps=8.58 $ ramp capacitor, about 70 fF

* Restore
XMSN    linep     ramp      vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMSP    linep     ramp      vdd       vdd sky130_fd_pr__pfet_01v8  W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crowbar
XMTN    linen     linep     vss       vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMTP    linen     linep     vdd       vdd sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice NMOS

*---------------------------------------------------------------- line drivers

* Each line swings between refn and refp, so the dither charge follows the
* reference and not the supply. The flip-flop's full-swing outputs turn each
* side fully off: the PMOS source is at most 1.35 V and the NMOS source 0.45 V.
XMLPN   shiftp    linen     refn      vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF load
XMLPP   shiftp    linen     refp      vdd sky130_fd_pr__pfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF load
XMLNN   shiftn    linep     refn      vss sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF load
XMLNP   shiftn    linep     refp      vdd sky130_fd_pr__pfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 fF load

*------------------------------------------------------------ dither capacitors

* One MIM plate a side, so Cd tracks Ci over the capacitor corners. A
* 2.09 um square (about 10.3 fF with its edge) moves the state by about 0.10
* of a full step (Cs/Ci times Vref) each way. On the loop model the worst
* near-zero word is erratic in the dither's size near ±1/2 FS: from 0.10 to
* 0.13 of a step it mostly reads 0.83 to 0.87 LSB, with single sizes at
* 0.94 to 0.95 LSB at ss_cold. The plates sit where sizes 3% either side met
* 0.9 LSB at every corner. The state stays within 0.57 V with the
* comparator's offset at 30 mV either way.
XCDP    sum_p     shiftp    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCDN    sum_n     shiftn    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

.ends angmod_dither
