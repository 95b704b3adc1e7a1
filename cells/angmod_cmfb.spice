*-------------------------------------------------------------------------------
* angmod_cmfb.spice    Switched-capacitor common-mode feedback
*-------------------------------------------------------------------------------
* The refresh capacitors hold vcm minus the ibias pin voltage, which is the
* nominal level of cmc, so the output common mode settles at vcm. The
* reference side only ever sees capacitors, so it draws no DC current from
* the bias pin.

.subckt angmod_cmfb vdd vss vcm ibias outp outn cmfb p1 p1b p2 p2b

*------------------------------------------------------------- Sense capacitors

XCSP cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4       $ 25 fF, small beside CL
XCSN cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

*------------------------------------------------------------- Refresh capacitors

XCRP rcp rop sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35     $ 12.5 fF, a third of the error a cycle
XCRN rcn ron sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35

*------------------------------------------------------------- Charge in phase 2

XMN1 vcm   p2  rop  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 vcm   p2b rop  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 ibias p2  rcp  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 ibias p2b rcp  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 vcm   p2  ron  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 vcm   p2b ron  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 ibias p2  rcn  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP4 ibias p2b rcn  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------- Share in phase 1

XMN5 outp  p1  rop  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5 outp  p1b rop  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN6 cmfb  p1  rcp  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP6 cmfb  p1b rcp  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN7 outn  p1  ron  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP7 outn  p1b ron  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN8 cmfb  p1  rcn  vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP8 cmfb  p1b rcn  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------- Estimated wire loads

CWC  cmfb 0 3f
CWTP rop 0 2f
CWTN ron 0 2f
CWBP rcp 0 1f
CWBN rcn 0 1f

.ends angmod_cmfb
