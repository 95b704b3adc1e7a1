*-------------------------------------------------------------------------------
* angmod_comparator.spice    StrongARM latch with SR output latch
*-------------------------------------------------------------------------------

.subckt angmod_comparator vdd vss inp inn clk d db

* Every PMOS is at least 0.25 um long. At 0.15 um the pfet_01v8 model leaks
* about 57 nA/um at ff and 85 C, which cost over 200 fJ a decision.

*------------------------------------------------------------- StrongARM latch

* Tail switch, drawn as two halves about the axis
XM0A tail clk vss vss sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 2 um in all, short common-mode droop
XM0B tail clk vss vss sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 2 um in all, short common-mode droop

* Input pair
* Each input device is drawn as two halves in a cross-quad.
XM1A dp inp tail vss sky130_fd_pr__nfet_01v8   W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 2 um2 a side, less kickback
XM1B dp inp tail vss sky130_fd_pr__nfet_01v8   W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 2 um2 a side, less kickback
XM2A dn inn tail vss sky130_fd_pr__nfet_01v8   W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 2 um2 a side, less kickback
XM2B dn inn tail vss sky130_fd_pr__nfet_01v8   W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 2 um2 a side, less kickback

* Kickback cancellation
* Each input also drives the gate of a device equal to one of its halves,
* with source and drain on clk. In reset its channel holds the charge that
* the input device draws once the tail falls, and it hands that charge back
* to the same input as clk rises, so the decision sees little of the state
* taken away. With the input pair alone the integrator's output lost about
* 6 % of the state around the decision; the drawn devices are the quad's end
* devices, in the places of its dummies.
XM23A clk inp clk vss sky130_fd_pr__nfet_01v8  W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ equal to XM1A
XM23B clk inp clk vss sky130_fd_pr__nfet_01v8  W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ equal to XM1B
XM24A clk inn clk vss sky130_fd_pr__nfet_01v8  W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ equal to XM2A
XM24B clk inn clk vss sky130_fd_pr__nfet_01v8  W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ equal to XM2B

* Cross-coupled pair
XM3  outp outn dp vss sky130_fd_pr__nfet_01v8  W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ light gate load on outn, sets the energy
XM4  outn outp dn vss sky130_fd_pr__nfet_01v8  W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ light gate load on outp, sets the energy
XM5  outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak, little crowbar charge
XM6  outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak, little crowbar charge

* Precharge
* The input-pair drains are precharged too, so no charge is carried from one
* decision to the next.
XM7  outp clk vdd vdd sky130_fd_pr__pfet_01v8  W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 488 ns to reset
XM8  outn clk vdd vdd sky130_fd_pr__pfet_01v8  W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 488 ns to reset
XM9  dp clk vdd vdd sky130_fd_pr__pfet_01v8    W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 488 ns to reset
XM10 dn clk vdd vdd sky130_fd_pr__pfet_01v8    W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 488 ns to reset

*------------------------------------------------------------- Output buffers

* Each latch output drives one inverter, whose input load does not depend on
* the stored bit. A NAND latch placed directly on the latch outputs loads the
* side that won last more heavily, which showed as over 1 mV of hysteresis.
XM11 sp outp vdd vdd sky130_fd_pr__pfet_01v8   W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, ignores droop
XM12 sp outp vss vss sky130_fd_pr__nfet_01v8   W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM13 sn outn vdd vdd sky130_fd_pr__pfet_01v8   W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, ignores droop
XM14 sn outn vss vss sky130_fd_pr__nfet_01v8   W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

*------------------------------------------------------------- SR latch

* NOR latch, set through sp when inp wins
XM15 pd sn vdd vdd sky130_fd_pr__pfet_01v8     W=0.55 L=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68   $ about 20 fF load, slow is fine
XM16 d db pd vdd sky130_fd_pr__pfet_01v8       W=0.55 L=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68   $ about 20 fF load, slow is fine
XM17 d sn vss vss sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM18 d db vss vss sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XM19 pdb sp vdd vdd sky130_fd_pr__pfet_01v8    W=0.55 L=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68   $ about 20 fF load, slow is fine
XM20 db d pdb vdd sky130_fd_pr__pfet_01v8      W=0.55 L=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68   $ about 20 fF load, slow is fine
XM21 db sp vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM22 db d vss vss sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends angmod_comparator

