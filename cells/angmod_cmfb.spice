*-------------------------------------------------------------------------------
* angmod_cmfb.spice    Switched-capacitor common-mode feedback
*-------------------------------------------------------------------------------
* The refresh capacitors hold vcm minus the ibias pin voltage, which is the
* nominal level of cmc, so the output common mode settles at vcm. The
* reference side only ever sees capacitors, so it draws no DC current from
* the bias pin.

.subckt angmod_cmfb vdd vss vcm ibias outp outn cmfb p1 p1b p2 p2b

*------------------------------------------------------------- Sense capacitors

XCSP cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18     $ 37.5 fF, divides switch charge on cmfb
XCSN cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18

*------------------------------------------------------------- Refresh capacitors

XCRP rcp rop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85     $ 50 fF, refreshes the large cmc load in a few cycles
XCRN rcn ron sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

*------------------------------------------------------------- Charge in phase 1

* The refresh capacitors charge while the comparator decides and share onto
* the outputs in phase 2, so no charge moves on outp and outn at the
* decision. Sharing in phase 1 halved the comparator's input as p1 rose.
*
* Every switch NMOS is at the shortest length. Its channel charge lands on
* cmfb when phase 2 ends and moves the output common mode by q/Csense; at
* L = 0.5 that was 20 mV. At ss_cold a switch reaches about 2.4 MOhm at 0.9
* to 1.0 V, so a 50 fF refresh capacitor settles with a 120 ns time constant,
* four of them in a phase. Any remainder only slows the common-mode loop by a
* cycle or two, which the start-up rows cover.

XMN1 vcm   p1  rop  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 vcm   p1b rop  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 ibias p1  rcp  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 ibias p1b rcp  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 vcm   p1  ron  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 vcm   p1b ron  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 ibias p1  rcn  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP4 ibias p1b rcn  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------- Share in phase 2

XMN5 outp  p2  rop  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5 outp  p2b rop  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN6 cmfb  p2  rcp  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP6 cmfb  p2b rcp  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN7 outn  p2  ron  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP7 outn  p2b ron  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN8 cmfb  p2  rcn  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP8 cmfb  p2b rcn  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Dummy on cmfb (p2b)
* Two switches each leave half their channel charge on cmfb when phase 2
* ends. One dummy of the same size takes back both halves.
XMD9 cmfb  p2b cmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as XMN6, absorbs XMN6 and XMN8

.ends angmod_cmfb
