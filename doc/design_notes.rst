==========================
angmod design notes
==========================

1. Purpose
==========

This log keeps each design failure met while the blocks were brought up, with
its cause and its fix. Figures name the bench and corner that gave them; runs
of ``signoff sim`` leave their decks and logs under ``build/signoff/``.

2. Comparator
=============

2.1 Hysteresis from the SR latch
--------------------------------

A NAND SR latch placed directly on the StrongARM outputs made the timed
decision at the sample's offset plus 1 mV resolve the wrong way. The NAND's
input capacitance depends on the stored bit, so the side that won the last
decision was loaded more, which showed as more than 1 mV of hysteresis. Each
latch output now drives one identical inverter, and the inverters set a NOR
latch. The hysteresis found by bisection after decisions of each sign is then
within ±10 uV at tt and ff_hot and about 0.05 mV at ss_cold.

2.2 Energy at ff_hot
--------------------

The first cut drew 542 fJ a decision at ff_hot. A pfet_01v8 at L = 0.15 um
leaks about 57 nA per um of width at ff and 85 C, and the buffers and latch
leaked about 130 nA in all. Every PMOS is now at least 0.25 um long (about
4.5 pA a device), which gave 311 fJ. Inverters skewed to a low threshold, a
weaker latch PMOS and a tail switch of W = 2 um then brought it to 273 fJ
nominal and 281 fJ worst over 30 samples (comparator bench, ff_hot).

2.3 Shorter input pair rejected
-------------------------------

An input pair of 2.5/1 um, tried to cut drain capacitance, showed 1.77 mV of
hysteresis at ff_hot and failed the timing run. It was not traced further, and
the pair stays at 5/0.5 um.

2.4 Drawn comparator
--------------------

The comparator is drawn from the PDK's device generators as a cell of
17.2 × 28.0 um, mirrored about its vertical axis, with the input pair as a
cross-quad of halves between dummies. The notes below keep what the drawing
taught.

2.4.1 Unused gate contacts
~~~~~~~~~~~~~~~~~~~~~~~~~~

The generator draws a gate contact at both ends of every device. On the
0.15 and 0.25 um devices a contact left unused is 0.067 um² of metal1, under
the 0.083 um² of met1.6, which gave 17 errors in KLayout's deck and 51 in
Magic's rules. Each unused contact is now widened away from the channel to
0.29 × 0.29 um.

2.4.2 Systematic offset from the clock trunk
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut the tail switch sat whole on the axis, with the clk trunk
0.65 um to its left and a vss trunk to its right. The comparator_alone bench
found an offset of 5.34 mV at tt on the extracted cell, against 0.00 mV on
the schematic. Extraction gave clk 1.10 fF to outp and 0.62 fF to outn.
Averaging every extracted capacitor with its mirror image removed the offset
(0.003 mV), and averaging the clk capacitors alone left -1.18 mV, so the
clock's coupling caused most of it.

The tail switch is now two halves of W = 1 um mirrored about the axis, so
that the tail and clk run up the axis and vss comes in from straps at both
edges. The kit's two-finger device could not be used for this, because its
generator places the two gate contacts on opposite sides. The offset fell to
3.19 mV. The clk line of the precharge row still ran 0.85 um from the outp
crossing track and 1.35 um from the outn one. It now joins the precharge
gates from below the row, which left -1.17 mV.

The final cell shows -1.21 mV at tt, -0.98 mV at ss_cold and -1.42 mV at
ff_hot. Averaging only the supply capacitors brings the tt figure to
-0.34 mV, so most of the rest comes from the two crossing tracks, one of
which runs nearer the PMOS rings and the other nearer the NMOS rings.

2.4.3 Energy at ff_hot
~~~~~~~~~~~~~~~~~~~~~~

The table below compares the extracted capacitance of each node (the sum of
every extracted capacitor on the net, couplings included) with the estimate
that the schematic carried before the cell was drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted
   * - tail
     - 1 fF
     - 4.6 fF
   * - dp, dn
     - 2 fF
     - 5.3 fF, 5.3 fF
   * - outp, outn
     - 3 fF
     - 6.4 fF, 6.6 fF
   * - sp, sn
     - 1 fF
     - 2.4 fF, 2.4 fF
   * - d, db
     - 3 fF
     - 3.7 fF, 3.7 fF
   * - pd, pdb
     - none
     - 0.6 fF, 0.6 fF

In the first cut the energy per decision reached 345 fJ at ff_hot (worst of
30 samples), against 282 fJ for the schematic with the estimates, so every
ff_hot sample missed the 300 fJ stretch row. To find where the energy goes,
the extracted capacitors of one group of nets at a time were removed from a
single ff_hot sample of the first cut. The table below lists what each
removal saved from its 342.6 fJ.

.. list-table::
   :header-rows: 1

   * - Capacitors removed
     - Energy
     - Saving
   * - every one on outp or outn
     - 282.6 fJ
     - 60.0 fJ
   * - outp to outn only
     - 327.2 fJ
     - 15.4 fJ
   * - outp and outn to vss only
     - 327.3 fJ
     - 15.3 fJ
   * - outp and outn to vdd only
     - 330.1 fJ
     - 12.5 fJ
   * - outp and outn to clk only
     - 336.2 fJ
     - 6.4 fJ
   * - every one on dp or dn
     - 318.7 fJ
     - 23.9 fJ
   * - every one on d or db
     - 324.7 fJ
     - 17.9 fJ
   * - every one on sp or sn
     - 329.2 fJ
     - 13.4 fJ
   * - every one on clk
     - 333.4 fJ
     - 9.2 fJ
   * - every one on tail
     - 339.1 fJ
     - 3.5 fJ

The latch outputs cost the most, because both start to discharge in every
decision before one of them recovers. The two crossing
tracks of the latch first ran side by side for 6.4 um at 0.22 um spacing.
The upper rows were raised by 0.8 um to part them to 0.82 um, which cut the
outp to outn coupling from 1.22 to 0.90 fF and the energy of a nominal
ff_hot run (no mismatch) from 340.8 to 338.2 fJ. Taking clk to the
precharge gates from below the row cut its coupling to outp from 0.79 to
0.68 fF and the energy to 337.7 fJ.

The drawn cell gives 339.6 fJ at ff_hot over 30 samples, so the stretch row
stays missed. The outp and outn routing joins the cross-coupled pair, the
precharge devices and the output inverters across three rows, and the cuts
above recovered about 3 fJ of the 40 fJ that would be needed.

2.4.4 Comparator bench on the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the comparator bench over 30 samples at each corner on
the extracted cell with the device sizes of section 2.5 and on the schematic
as it stood before the cell was drawn (one device a side in the input pair,
estimated wire loads). Offset is the sigma of the samples, and resolve and
energy are the worst sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, extracted
     - Offset, schematic
     - Resolve, extracted
     - Resolve, schematic
     - Energy, extracted
     - Energy, schematic
   * - tt
     - 5.21 mV
     - 4.27 mV
     - 2.39 ns
     - 2.08 ns
     - 210.3 fJ
     - 213.8 fJ
   * - ss_cold
     - 5.18 mV
     - 4.22 mV
     - 4.01 ns
     - 3.75 ns
     - 164.0 fJ
     - 164.3 fJ
   * - ff_hot
     - 5.24 mV
     - 4.24 mV
     - 1.66 ns
     - 1.41 ns
     - 276.4 fJ
     - 282.3 fJ

The offset sigma of 30 samples moves with the order of the devices in the
extracted netlist, which decides the mismatch draw each device takes
(section 2.5). The whole modulator at tt and +0.5 FS kept no capture misses
with the first drawn cell, and its mean error went from 0.00020 to 0.00024
and its power from 14.60 to 14.66 uW.

2.5 Energy of the drawn comparator
----------------------------------

The supply charge of the first drawn cell was split by device group on one
nominal ff_hot decision (324 fJ in all), with each group's supply connection
given a source of its own. The table below lists the energy of each group in
the evaluation and precharge halves of the cycle.

.. list-table::
   :header-rows: 1

   * - Devices
     - Evaluation
     - Precharge
   * - dp and dn reset (XM9, XM10)
     - 1.7 fJ
     - 123.1 fJ
   * - outp and outn precharge (XM7, XM8)
     - 0.3 fJ
     - 40.6 fJ
   * - latch PMOS (XM5, XM6)
     - 58.9 fJ
     - -5.6 fJ
   * - output inverters (XM11, XM13)
     - 38.6 fJ
     - -0.5 fJ
   * - SR latch (XM15, XM16, XM19, XM20)
     - 60.3 fJ
     - 6.6 fJ

The reset of dp and dn costs the most, because it recharges the drains of the
input pair and the cross-coupled NMOS and lifts the tail, and with it the gate
capacitance of the input pair, by about 0.5 V every cycle. The SR latch
energy is set mostly by the bench's load on d and db. On the same extracted
netlist, with its wire capacitors kept, the nominal ff_hot energy changed as
listed below when one group of devices was resized.

.. list-table::
   :header-rows: 1

   * - Change
     - Energy
   * - none
     - 324.2 fJ
   * - XM3, XM4 at 1/0.5 um
     - 295.0 fJ
   * - XM3, XM4 at 2/0.25 um
     - 298.2 fJ
   * - XM3, XM4 at 1/0.25 um
     - 281.3 fJ
   * - input halves at 1.5/0.5 um
     - 302.8 fJ
   * - inverter NMOS at 0.42/0.15 um
     - 317.7 fJ
   * - tail halves at 0.5/0.15 um
     - 316.8 fJ

Three cells were then drawn, extracted and run on the comparator and settling
benches:

1. XM3 and XM4 at 1/0.25 um in place of 2/0.5 um. The source contact of each
   moved to the lower part of its shorter column, and dp and dn climb in
   metal2 above the drain vias. The energy fell to 287.3 fJ at ff_hot, but
   the settling bench's least input at the decision fell from 0.9039 to
   0.9034 at ff_hot.
2. Also the input halves at 2/0.5 um in place of 2.5/0.5 um, dummies
   included, which gives 2 um² of gate a side. The energy fell to 277.4 fJ
   at ff_hot, and the least input rose to 0.9189 at ff_hot and 0.9275 at tt
   (0.9135 before). KLayout's DRC found 6 psdm.1 errors, because the ring of
   the shorter XM3 and XM4 put its p implant 0.375 um from that of the tail
   switch.
3. As the second, with XM3 and XM4 moved 0.1 um away from the axis, so that
   their gate contacts still meet the spines at the former position. DRC,
   LVS and the comparator_alone bench pass, and this is the final cell.

The table below gives the comparator bench over 30 samples (offset sigma,
worst resolve and worst energy) and the least input of the settling bench
(decision ratio, nominal) for each cell. Cell 1 was not run at ss_cold, and
its decision ratio was taken at ff_hot only.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Offset
     - Resolve
     - Energy
     - Decision ratio
   * - first drawn
     - tt
     - 3.72 mV
     - 2.59 ns
     - 254.5 fJ
     - 0.9135
   * - first drawn
     - ss_cold
     - 3.75 mV
     - 4.86 ns
     - 195.2 fJ
     - not run
   * - first drawn
     - ff_hot
     - 3.76 mV
     - 1.76 ns
     - 339.6 fJ
     - 0.9039
   * - 1
     - tt
     - 4.27 mV
     - 2.33 ns
     - 220.9 fJ
     - not run
   * - 1
     - ff_hot
     - 4.34 mV
     - 1.62 ns
     - 287.3 fJ
     - 0.9034
   * - 2
     - tt
     - 3.39 mV
     - 2.37 ns
     - 210.7 fJ
     - 0.9275
   * - 2
     - ss_cold
     - 3.39 mV
     - 4.01 ns
     - 163.6 fJ
     - not run
   * - 2
     - ff_hot
     - 3.40 mV
     - 1.64 ns
     - 277.4 fJ
     - 0.9189
   * - 3
     - tt
     - 5.21 mV
     - 2.39 ns
     - 210.3 fJ
     - 0.9275
   * - 3
     - ss_cold
     - 5.18 mV
     - 4.01 ns
     - 164.0 fJ
     - not run
   * - 3
     - ff_hot
     - 5.24 mV
     - 1.66 ns
     - 276.4 fJ
     - 0.9189

Cells 2 and 3 hold the same devices, yet their offset sigmas differ by half.
Moving XM3 and XM4 reordered the devices in the extracted netlist, which
changes the mismatch draw that each device takes. Forty more ff_hot samples of
the final cell, on other seeds, gave 5.25 mV and at most 277.7 fJ, so the
sigma of about 5.2 mV is the one to expect. The hold step of the settling
bench is 1.87 mV at ff_hot and 1.44 mV at tt, as before.

The hysteresis found by bisection after decisions at +20 mV and -20 mV
(nominal extracted cell, 5 uV steps) is within 5 uV at every corner, against
up to 10 uV for the first drawn cell, so the smaller input pair did not bring
back the hysteresis of section 2.3.

3. OTA and CMFB
===============

3.1 Current ratios set by width
-------------------------------

Current sources scaled by W were off by 30 to 70 % against the ibias diode,
differently at each corner, because of the kit's narrow-width effect. The
output common mode follows the sink current, and moved by -19 mV at ss_cold
and +23 mV at ff_hot. Every source is now built from repeated identical
0.25 uA units, and the sinks are exactly four units, so cmc balances at the
voltage of the ibias diode. The folding sources carry seven units (1.75 uA),
which still leaves 0.25 uA in the starved branch while slewing. The offset of
the loop bench's output common mode is now under 2 mV at every corner.

3.2 Gain with low-threshold cascodes
------------------------------------

With pfet_01v8_lvt cascodes the gain was 56 dB, because that device's
intrinsic gain is only about 20 at these currents. Regular-threshold PMOS
cascodes and longer triode stacks in the cascode bias give 70.5 dB at tt and
66.6 dB at ss_cold (integrator_loop bench).

3.3 Device outside the model's range
------------------------------------

An nfet_01v8 of W = 0.42 um and L = 20 um stopped ngspice at ss with
"Pclm not positive". The long triode devices are now series stacks of
L = 8 um or less.

3.4 Common mode of the switched nodes
-------------------------------------

The first start-up runs never settled by the start-up row's definition (both
common modes within 20 mV of vcm, read at the end of every phase). At tt the
output common mode sat 19 mV high at the end of phase 2 and the summing nodes
26 mV low at the end of phase 1; at ff_hot the errors were +40 mV and -39 mV.
The cause is channel charge. When phase 1 ends, the CMFB switches leave about
half their channel charge on cmfb, which moves the output common mode by
q/Csense, and the summing nodes, which float in phase 1 and follow the output
common mode through Ci, also take charge from their own switch when p2 opens.
Three changes were tried in turn, each run with the start-up bench:

1. CMFB switch NMOS at L = 0.15 um in place of 0.5 um: +6 mV and -14 mV at tt,
   +40 mV and -39 mV at ff_hot, against 0.9 V.
2. Half-area dummies on the summing nodes, driven by p2b, added to the first
   change: about +38 mV and -16 mV at ff_hot against 0.9 V.
3. Both of the above and one dummy on cmfb of the switch's own size, driven by
   p1b, which takes back the halves of both cmfb switches. The row was then met
   at ff_hot by 0.4 mV only, and a hand run of the same deck outside the
   sign-off tool missed it by 0.6 mV.
4. All of the above and sense capacitors of 37.5 fF in place of 25 fF, which
   divide what charge is left on cmfb. Over the last 10 us of the ff_hot
   start-up run the errors against the vcm pin are then at most 10.4 mV on the
   output common mode and 7.0 mV on the summing nodes (startup bench,
   out_cm_error_mv and sum_cm_error_mv), and the start-up row is met at
   20.3 us.

The design keeps all four. The larger sense capacitors add about 12 fF to each
output; the phase margins stay above 77 degrees at tt and ss_cold
(integrator_loop bench).

3.5 Offset under mismatch from a starved folding branch
-------------------------------------------------------

The first offset run (modulator_offset bench, tt, 10 samples) read an offset
sigma of 22.2 mV, with samples up to +63.8 mV, while the OTA alone showed
offsets of -2.6 to +10.5 mV in hand runs of the loop bench with mismatch on
(seeds 1 to 8). In the worst samples the integrator step after a decision of
+1 was 0.277 V against 0.302 V after a decision of -1, while the bottom plates
reached both references exactly. The folding sources were seven units
(1.75 uA) set by a single bias unit, whose mismatch alone moved all of them by
about 13 %, and the tail is 1.5 uA. In those samples the side into which the
whole tail slews starved and did not finish the step. The bias branch of the
folding sources is now two units, and the sources are eight units (2.0 uA)
over sinks of five units, which leaves 0.5 uA in a slewing branch. Four bias
units were tried first and led the loop bench at ss_cold to the false
operating point of section 5.2 (ibias at -0.45 V) even with the nodeset, so
two are used. The OTA gain is then 69.1 dB at tt and 65.3 dB at ss_cold
(integrator_loop bench).

3.6 Flip-flop capture in the modulator benches
----------------------------------------------

After that change one sample (seed 10) still read 31 mV. Its integrator steps
were all within 1 % of nominal, but three of its 64 captured bits differed
from the decisions that drove the DAC. In that sample the load flip-flop, a
kit sky130_fd_sc_hd__dfxtp_1 with mismatch applied to its own devices, flipped
its master latch about 17 ns after a clean clock edge while D and clk were
steady, which is when the comparator fires. The same happened without
mismatch: 4 of 128 captures were missed in the modulator bench at tt and 0 FS,
and 19 at ss_cold and +0.5 FS. The cause is
the solver. Saved points 1.2 ns apart showed the master node stepping
non-monotonically (0.70, 0.88, 0.65 V) across its switching point while the
comparator's edge forced large steps, so a predicted step landed the latch in
its other state. Gear integration cut the misses to one a run, and Gear with
reltol = 1e-4 removed them in every run tried (tt at -0.5 FS, ss_cold at
±0.5 FS, ff_hot at -0.5 FS), at 1.7 times the run time; a maximum step of
0.5 ns also removed them, at 2.4 times. Gear with reltol = 1e-4 is set in
the sign-off configuration for every bench. The modulator benches still count the
comparator's own decisions, read in phase 1 with the state, and print
capture_misses, the counted decisions that the flip-flop did not hold at the
next edge; the project's row bit_capture holds it at 0.

With the bias change and the decisions read at the comparator, the offset
sigma over the same 10 samples was 6.89 mV, from -9.6 to +14.2 mV
(``signoff sim`` of modulator_offset at tt, before the solver settings above
changed); the README gives the figure of the last CI run.

3.7 Output range at fast process and low supply
------------------------------------------------

At ff, 1.62 V and 85 C the loop bench read 45.7 dB of gain at ±0.6 V
differential output against 68 dB at 0 V. The folding nodes sat 0.34 V below
the supply, so at 1.2 V output the PMOS cascode kept only 77 mV across it and
was in triode (its gds rose from 0.18 to 7.2 uS). The triode stack that sets
cp gave 0.34 V there, because its drop grows as mobility falls with
temperature. The variants below were run with ``signoff sim`` of
integrator_loop at tt, ss_cold, ff_hot and three crossings; the table gives
the least gain at ±0.6 V.

.. list-table::
   :header-rows: 1

   * - Triode stack L
     - PMOS cascode
     - Folding unit
     - tt
     - ss_cold
     - ff, 1.62 V, 85 C
   * - 2 × 6 um
     - 4/0.5 um
     - 1.5/2 um, LVT
     - 69.1 dB
     - 65.3 dB
     - 45.7 dB
   * - 2 × 3 um
     - 4/0.5 um
     - 1.5/2 um, LVT
     - 63.8 dB
     - 60.8 dB
     - 58.9 dB
   * - 2 × 4 um
     - 8/1 um
     - 1.5/2 um, LVT
     - 71.3 dB
     - 69.2 dB
     - 62.7 dB
   * - 2 × 4 um
     - 8/1 um
     - 4/4 um, LVT
     - 74.0 dB
     - 72.1 dB
     - 66.2 dB

   * - 2 × 4 um
     - 8/0.5 um
     - 4/4 um, regular Vt
     - 76.2 dB
     - 74.4 dB
     - 65.5 dB

A shorter stack alone keeps the cascode in saturation but costs gain at every
corner, since the LVT folding sources then sit 0.1 V above their Vdsat and
their output conductance rises. The fix keeps the 2 × 4 um stack (0.18 to
0.25 V across the folding sources), widens the PMOS cascode to 8 um so that it
stays in weak inversion, and makes each folding unit 4/4 um, which lowers its
conductance at the reduced Vds. The folding units then moved to regular Vt
for matching (section 3.8); with them an 8/1 um cascode left 62.5 degrees of
phase-1 margin at ff, 1.62 V and -40 C, so the cascode is 8/0.5 um, which
gives at least 71 degrees at every corner and crossing. The integration error
at ff, 1.62 V and 85 C fell from 0.050 % to 0.039 % (settling bench), and the
start-up time is unchanged within 2 us. The project rows ota_gain_low_supply
and settle_low_supply keep the case in CI.

3.8 Output common mode under mismatch
-------------------------------------

The first mismatch run of the loop bench (10 samples at tt) failed its own
check in 4 samples: the output common mode sat from -9.6 to +11.2 mV off vcm
against the bench's 5 mV. With a switched-capacitor CMFB the output common
mode moves one for one with the sink gate voltage that balances the branch
currents, so every current error appears there. The sink current was the
difference of the folding current and half the tail, which multiplied the
error of the folding sources' bias chain (two NMOS units copied from the ibias
diode and two LVT PMOS units copied to sixteen) by 1.6. The kit gives
pfet_01v8_lvt a threshold mismatch of 10.9 mV·um against 5.9 mV·um for
pfet_01v8 and 3.4 mV·um for nfet_01v8. The attempts, each with 10 samples:

1. Every NMOS unit at 2/4 um in place of 1/2 um: -6.7 to +6.2 mV at tt.
2. Also four bias units on each side: the loop bench found a false operating
   point at ss_cold in every sample (section 5.4).
3. Also regular-Vt PMOS folding and bias units of 4/4 um: -3.2 to +4.1 mV at
   tt and -4.9 to +3.5 mV at ss_cold, too close to the check.
4. Also the tail moved from the ibias diode to cmc, with four bias units: the
   CMFB then sets 16 NMOS units against 16 PMOS units, the factor of 1.6 is
   gone, and the ibias diode's own error cancels. The range is -2.9 to
   +1.7 mV at tt and ss_cold (sigma 1.3 mV), and gain and margins move by less
   than 1 dB and 3 degrees between samples.

The design keeps the fourth. The bias branch now draws 1 uA, so the OTA takes
0.9 uW more.

3.9 Slow common-mode refresh after the larger units
---------------------------------------------------

With the fourth change the start-up bench failed at tt and at four of the five
crossings: over the last 10 us of the run the output common mode was still
47 mV off vcm and the summing nodes 140 mV off. cmc now drives 16 NMOS units
of 8 um² in place of 10 units of 2 um², about 0.7 pF, while the refresh
capacitors moved only 25 fF of charge a cycle, so the CMFB's level took about
30 cycles to settle. Two fixes were run with the start-up bench at tt:

1. Every NMOS unit back at 1/2 um: start-up 25.2 us, but the loop bench's
   output common mode then spread from -2.2 to +4.5 mV over the mismatch
   samples.
2. Refresh capacitors of 50 fF (4.85 um square, the array's unit) in place of
   12.5 fF: start-up 19.3 us at tt, 21.3 us at ss_cold and 18.3 us at ff_hot,
   with both common modes within 7 mV over the last 10 us, and the mismatch
   spread from -1.4 to +2.4 mV.

The design keeps the second.

4. Clock generator and sampler
==============================

4.1 Leakage power at ff_hot
---------------------------

The generator drew 2.7 uW at ff_hot, of which about 0.5 uA was leakage of
minimum-length inverters (37 nA each at ff and 85 C). All of its logic is now
at L = 0.25 um, which gave 1.55 uW at ff_hot and 1.17 uW at tt (clockgen
bench).

4.2 Threshold of short LVT switches
-----------------------------------

The nfet_01v8_lvt threshold rises at short channel lengths. A W = 1 um switch
at 0.9 V and ss_cold measured 540 kOhm at L = 0.15 um and 89 kOhm at
L = 0.5 um, so every LVT switch of the sampler is 0.5 um long.

5. Testbenches
==============

5.1 Leakage through the loop bench's DC paths
---------------------------------------------

With 1 TOhm resistors as the bench's DC paths, about 1 pA of leakage from the
frozen switches into the summing nodes and cmfb set 0.7 V of error, and the
output common mode fell to 0.05 V. The DC paths are now 1 TH inductors, a
short at DC and above 6 TOhm from 1 Hz up, so they load no loop in the sweep.

5.2 False operating point of the bias
-------------------------------------

At ss_cold the loop bench found an operating point with the ibias pin at
-0.46 V and every branch at picoamperes. The bench's check of the output
common mode caught it. A nodeset of 0.7 V on ibias now leads the solver to the
working point. The start-up bench, which ramps every source from 0 V with no
operating point, shows that the circuit itself starts.

5.3 Undefined CMFB charge at the start of a step
------------------------------------------------

The SC CMFB's sense capacitors have no DC path, so the operating point leaves
their charge undefined. In the settling bench the output common mode then sat
250 mV low at the measured step. The bench now reads the ibias diode's voltage
from an operating point first and starts cmc there, which is the CMFB's
balance, and the output common mode starts within 13 mV of vcm at ss_cold.

5.4 False operating point through the bench's CMFB path
--------------------------------------------------------

With four bias units the loop bench at ss_cold settled in every sample on a
point with the ibias pin at -0.35 to -0.84 V and the output common mode at
0.65 V. The bench's DC path for cmfb follows the output average plus the
ibias pin voltage less vcm, so a low pin pulled cmfb below ground, where the
CMFB's phase-1 switches turn on and carry the bias current away from the pin.
The real cmfb node has no DC path, so the state exists only in the bench.
Nodesets on more bias nodes made it worse. The bench source is now held at
0.2 V or above, far below its working level of about 0.55 V, and every sample
finds the working point.

5.5 CI time with the extracted integrator
-----------------------------------------

With the extracted integrator one modulator run of 161 cycles took 950 to
1,030 s with eight runs in parallel, against about 640 s for the schematic,
which put CI near 45 minutes. Two changes brought a run to 450 to 480 s, with
corrected means within 1e-6 FS of the slower runs at tt -0.5 FS and ss_cold
+0.5 FS and no missed capture there or at ff_hot +0.5 FS: the KLU solver in place of
Sparse (1.37 times faster on its own), and a print step of 10 ns in place of
2 ns in the mean benches, because ngspice also caps its internal step at the
print step.

5.6 Operating point that fell back to a transient
-------------------------------------------------

A run of the loop bench on the schematic at ss_cold read an output common mode
of 19 mV at 0.6 V differential, and the bench failed on its own check. The
log showed that Newton iteration, gmin stepping and source stepping had all
failed and that ngspice had taken a transient operating point, which does not
hold the bench's DC paths. The same deck converged directly with 1,000 Newton
iterations in place of the default 100, so the fixture now sets
``itl1=1000``. In the CI runs before and after it, the worst figure of
every row on the extracted integrator is the same to the printed digits, and
the best hold-phase margin moved by 0.004 degrees.

6. Layout
=========

6.1 Fixed bounding box at twice its size
----------------------------------------

Setting a block's FIXED_BBOX property from ``box values`` while Magic's snap
was in lambda wrote a boundary twice the real size, and the sign-off tool then
reported an OTA area of 11,760 um² for a 2,940 um² block. The capacitor and
CMFB blocks now set the property with snap internal, and the OTA sets none.

6.2 Guard rings of unequal length
---------------------------------

Magic's full rules reject device guard rings of different lengths that partly
overlap between subcells, although rings of equal size that abut exactly pass.
In the OTA, where unequal rings meet, they are kept 0.5 um apart and joined
with a li1 strap.

6.3 Supply rails beside the MIM plates
--------------------------------------

The first assembly dropped each block's supply strip to its rail with a via2
and a metal3 wire on the strip itself. KLayout's deck found the metal3 within
1.2 um of the dummy capacitors' bottom plates (capm.2b_a) and Magic within
1.34 um of a MIM cap (capm.11), and at the switch block the metal3 came within
0.3 um of the block's own metal3 (m3.2). Each strip now reaches its rail
through a metal2 tab that leaves the block by 1.5 um, with the via2 and the
rail's metal3 outside every block.

6.4 Summing-node coupling in the array
--------------------------------------

The summing-node tracks first ran side by side in the array's routing
channels, which coupled sum_p to sum_n by 9.4 fF. They were moved apart, and
the coupling is 3.3 fF in the capacitor block's own extraction.

6.5 Extracted loads against the estimates
-----------------------------------------

The table below compares the extracted wiring capacitance of the main nets
(``signoff run signoff/angmod_integrator.toml``, its pex netlist, summed over
every capacitor that touches the net, couplings included) with the estimates
that the leaves carried before the integrator was drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted
   * - sum_p, sum_n
     - 3 fF
     - 48.6 fF, 49.8 fF
   * - outp, outn
     - 9 fF
     - 67.9 fF, 69.6 fF
   * - botp, botn
     - 5 fF
     - 34.2 fF, 34.4 fF
   * - topp, topn
     - 5 fF
     - 26.6 fF, 27.3 fF
   * - foldp, foldn
     - 2 fF
     - 44.7 fF, 45.0 fF
   * - cmc
     - 2 fF
     - 45.1 fF

The summing nodes carry about 16 fF to the outputs from Magic's own
plate-edge model of the MIM units. The estimates were low by a factor of 5 to
22, but the extracted integrator still keeps 79 degrees of margin at every
corner (integrator_alone).

6.6 A layout fault that shorted nothing
---------------------------------------

The first planted layout fault moved the outn jog between the OTA and the
CMFB onto the column of outp. The two metal3 segments then shared a column
but not a span of height, so nothing was shorted and LVS still matched,
which the faults check reported. The fault now moves outn onto the ibias
column, whose span covers it, and LVS catches the short.

6.7 Clock generator
-------------------

The generator is drawn as one row of gate columns, NMOS below and PMOS
above a metal3 routing channel, with the eight drivers side by side under
the output bus. The first extraction did not match: the series PMOS of the
phase-2 NOR were drawn in mirror order, so the strap that joins them above
the row crossed the vdd drop of the outer device, and stack2 merged into vdd.
The two NOR columns of phase 2 are now in the same order as those of phase 1.

The planted short-ramp fault changed only the schematic. With the drawn cell
in the modulator configuration, the clockgen bench simulates the extracted
netlist, and at ff_hot it read the same 8.88 ns with and without the fault.
The fault now shortens the device in the layout script too and is built with
``make layout``, and the same run reads 2.10 ns.

The wiring made every delay longer. The table below gives the clockgen_alone
bench on the schematic (without estimated wire loads) and on the extracted
cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Non-overlap (ns)
     - Delay (ns)
     - p2/p2b skew (ns)
     - Power (uW)
   * - tt, schematic
     - 7.65
     - 6.25
     - 0.28
     - 1.10
   * - tt, extracted
     - 10.80
     - 10.07
     - 0.61
     - 1.91
   * - ss_cold, extracted
     - 14.16
     - 16.24
     - 0.95
     - 1.49
   * - ff_hot, extracted
     - 8.88
     - 7.28
     - 0.46
     - 2.46

Most of the added load is on the long channel tracks: clkbuf carries 23 fF
and p1d and p2d 14 fF each, against about 3 fF on each of the other phases.

6.8 Dither
----------

The dither is drawn with its line delay and drivers as gate columns over a
metal3 channel, as in the clock generator, and the kit latches, inverter and
three tap cells in one row beside them. Each MIM plate sits over its own line
driver. The line output reaches the bottom plate from below through a via2
beside the capacitor, and the top plate rises in metal4 straight to its pin,
so the line wiring and the summing nodes share no routing.

After extraction the kit latches' storage node xlas.a_560_47# is named
xlas_a_560_47. The sign-off tool maps xdither.xlas.a_560_47# in a deck to
xdither.xlas_a_560_47#, which does not exist, so the settling bench's .ic
voided the run. The model bench reads the same circuit without that mapping
and would only have warned, starting both of its dither runs from one state
and reading a step near zero. The settling bench now sets the start state as
nodesets under both names, and the model bench puts one .ic on the name that
its netlist holds. Two other forms failed: a nodeset whose value is an
expression stops ngspice with a syntax error where the node is missing, and
a .if around two sets of nodesets lost the PDK's parameters. At tt the
settling bench reads the same dither change on the schematic with the
nodesets as with the old .ic (-47.37 mV, 49.83 ns).

As for the clock generator, the planted counter fault changed only the
schematic and could not reach the extracted netlist. It now also changes
the layout script and is built with ``make layout``.

The dither_alone bench holds each summing node at vcm and reads the charge
of each line edge on Ci, which it measures at the same corner. The table
below gives its figures on the schematic and on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ci (fF)
     - Step, schematic (mV)
     - Step, extracted (mV)
     - Edge delay, extracted (ns)
   * - tt
     - 300.4
     - 54.9
     - 57.8 to 58.4
     - 42.5
   * - ss_cold
     - 347.7
     - 58.2 to 58.3
     - 61.1
     - 51.1
   * - ff_hot
     - 257.3
     - 52.2
     - 56.0 to 56.1
     - 31.0

The drawn step is 5 to 7% larger, mostly from Magic's plate-edge model of
each MIM plate, which adds 0.6 fF from the line to its summing node. The
model bench moved with it. With the clock generator and the dither both
extracted it reads the figures in the table below, against δ of 0.0266,
0.0280 and 0.0251 V, near-zero words of 0.856, 0.938 and 0.894 LSB and
largest states of 0.623, 0.626 and 0.620 V with both as schematics
(real-number model, section 5).

.. list-table::
   :header-rows: 1

   * - Corner
     - δ (V)
     - Near zero (LSB)
     - State (V)
     - Peak SNDR (dB)
   * - tt
     - 0.0282
     - 1.000
     - 0.6258
     - 72.80
   * - ss_cold
     - 0.0294
     - 0.953
     - 0.6287
     - 73.30
   * - ff_hot
     - 0.0270
     - 0.953
     - 0.6237
     - 72.55

Every row holds, but near_zero_words is at its limit at tt and state_range
is 1.3 mV inside it at ss_cold. δ is 0.48 of the bench's step at each
corner, so the row's band of 44 to 62 mV keeps δ above 0.07 of a full step,
below which idle patterns near 0 FS returned in the sweep of section 7.1,
and keeps the largest state within the 0.63 V of state_range.

6.9 Capture misses with the extracted dither
--------------------------------------------

With the extracted dither the modulator bench at tt and 0 FS counted 24 of
128 decisions that the load flip-flop did not capture, every fourth cycle
from cycle 36, against none with the dither as a schematic and none with
only the clock generator extracted. The same deck cut to 16 counted bits
gave 3 misses at the 10 ns print step and none at 1 ns, with every decision
and state the same to the printed digits. The misses therefore come from
the solver's step at the bench's load flip-flop, as in section 3.6, and not
from the modulator. In the CI run of 6f054f4 the same row counted one miss
at tt and 0 FS (cycle 54, state -5 mV, the flip-flop showing the next
decision). That deck with the internal step held to 5 ns missed cycle 42
instead, and with 2 ns it missed none, with the same 64 ones and the same
power to 0.01 %, in 355 s against 484 s for the original under a heavier
load. The mean benches now hold the internal step to 2 ns.

7. Dither and words near 0 FS
=============================

7.1 Idle patterns near 0 FS
---------------------------

The first near-zero sweep of the model and the RTL decimator
(tb/angmod_near_zero_tb.sv, 117 DC inputs, 48 words each) read a worst word
of 1.84 LSB at 10 bits on the ideal loop and 1.65 LSB with the budget
parameters of tests/cases/model_typical.params, both at ±0.00025 FS. A
first-order loop with an input near 0 FS alternates its bits and inserts a
pair of equal bits every few thousand clocks, and a sinc2 window centred on
the pair is off by up to 1/256 FS. The fix is the square-wave dither of the
cell angmod_dither, a capacitor from a dither line to each summing node. Its
period is 4 clocks, from a two-stage Johnson counter of kit latches, so
sinc2 by 256 nulls it and every mean bench holds whole periods of it.

The state-referred form was chosen over a switched capacitor beside Cs on an
ideal-loop sweep in Python (not kept in the project), because it worked at
every period from 4 to 64 clocks with 0.07 to 0.13 of a full step (worst
words of 51 to 61 counts of 65536, against 64 for 1 LSB), while the
input-referred form needed periods of 32 clocks or more. Each dither edge
lands 24 to 59 ns after p1 rises (section 7.4), after the comparator has
decided and after p2 has opened, while the summing node holds only Ci.

7.2 Dither size and how it is read
----------------------------------

The first dither capacitors were the kit's fringe capacitors (5.2 fF a side,
driven rail to rail). Their value moves by ±30% with the capacitor corner,
against less for Ci's MIM array, so they were replaced by one MIM plate a
side, which tracks Ci, driven by inverters that swing between refn and refp,
so the charge follows the reference and not the supply.

The block bench first read the dither step over phase 1, from the state held
when p2 opened to the end of the phase. With the dither stopped (the planted
counter fault) that reading still gave 6.5 mV at tt: the differential output
moves by 11 to 16 mV over phase 1 as the switches change phase, and the
earlier readings of 0.020 to 0.025 V for a 12.8 fF plate were off by that
much. The bench now runs the step twice with the counter started in
opposite states, so that the dither edges have opposite signs, and takes a
quarter of the difference. For the 12.8 fF plate this gave 0.0345 V at
ff_hot, 0.0360 V at tt and 0.0375 V at ss_cold, which is 0.90 to 0.98 of
Cd·Vref/Ci, and 0.12 of a full step, more than needed. The plate is now the
generator's smallest, 2 um square (9.5 fF): 0.0251, 0.0266 and 0.0280 V.
With these parameters of each corner the model's near-zero sweep reads 0.89
(ff_hot), 0.86 (tt) and 0.94 LSB (ss_cold, at -0.5 FS), and the largest
comparator input over the sweep is 0.620 to 0.626 V (the block benches
through ``signoff sim`` in a development configuration, then the near-zero
testbench on their parameters).

7.3 Output range with the dither
--------------------------------

The dither widens the comparator's input by up to 2δ, past the ±0.6 V at
which the loop bench read the OTA's gain. The loop bench now also reads the
gain at ±0.63 V, where it is 61.3 dB at ff, 1.62 V and 85 C
(``signoff sim signoff/angmod.toml integrator_loop --corner ff_hot --at
vdd=1.62``), and the row state_range holds the model's largest state to
0.63 V at every corner. ±0.64 V read 60.2 dB and ±0.65 V 59.0 dB there, so a
larger dither would cost the gain row at low supply.

7.4 Counter that skipped in the modulator
-----------------------------------------

The first CI run with the dither missed model_agreement at ss_cold
(0.0036 and 0.0038 FS at -0.5 and +0.5 FS), and the modulator's corrected
mean there had moved from below 1.2e-3 to 2.0e-3 FS. The states at the start
and end of the count differed by one whole dither step, and a waveform of the
modulator at ss_cold showed linep high for one, two or three clocks instead
of two. That counter was two kit flip-flops (dfxbp and dfxtp) on one tick,
taken from a copy of p1 delayed by a ramp, and the second stage sometimes
took the first stage's new output at the same tick. A clock buffer and a
delay cell on the second stage's input fixed it at a 1 ns print step but not
at the mean benches' 10 ns, and a ripple divider of two toggling dfxbp cells
divided by 2 instead of 4 even in a deck of its own. The counter is now four
kit latches (dlxtp), masters open in phase 2 and slaves in phase 1, so the
phases' non-overlap keeps every stage from taking a value that changes at
the same edge. The counter moves as p1 rises, and a slow inverter delays the
line, by 32 to 40 ns on its rising edge and 24 to 59 ns on its falling edge
(ff_hot to ss_cold). In the modulator deck at the 10 ns print step linep
then rises every fourth clock for 40 clocks at tt, ss_cold and ff_hot.

7.5 Model clamp at fast process and low supply
----------------------------------------------

The first ``make crossings`` with the model read a peak SNDR of 48.1 dB and
a worst word of 76.8 LSB at ff, 1.62 V and 85 C. The block bench took the
model's output clamp as the level where the OTA's gain had fallen 6 dB from
its value at 0 V. There the gain at 0 V is about 74.7 dB and at 0.6 V 64.6 dB,
so the clamp came out at 0.36 V, inside the loop's own swing, although the
OTA still had 61 dB at 0.63 V. The clamp is now the level where the gain
falls to 40 dB, at which the integrator leaks 0.3% a cycle. The same
crossing then reads 72.5 dB and 0.894 LSB with a clamp of 0.95 V, and the
three sign-off corners read the same figures as before, because their loop
never reached the old clamp.

7.6 Dither fault that gave no figure
------------------------------------

In the first CI run with the dither, the planted counter fault was not
counted as caught: the block bench found the dither's edge with a ``meas
when``, which ngspice fails when the line never crosses, so the model bench
stopped with an error and near_zero_words had no value to fail. The bench now
reads the line's least and greatest level in phase 1 instead, and reads the
step whether or not the line moved. With the fault applied it gives
dither_edge = 0 and a step of 7.7 uV (``signoff sim`` of the block bench at
tt on a patched copy), so the model runs without dither and the row fails
on its figure.

8. Decimator
============

8.1 Clock gate that did not elaborate
-------------------------------------

The first synthesis with the clock gate stopped in Yosys's slang front end
with "expected a declaration name". The wrapper had named the kit cell's
instance ``cell``, which is a keyword of SystemVerilog configurations, and
Icarus had accepted it because it reads the other branch of the wrapper. The
instance is now named ``gate``, and the netlist holds both dlclkp cells.

8.2 Clock tree of the gated decimator
-------------------------------------

With the combs, the copy and the word on gated clocks, the power fell only
from 13.1 uW (96 flip-flops on clk, the flow's default activity) to 6.20 uW
at 0 FS and 6.23 uW at +0.5 FS from the routed netlist's activity, against a
budget of 5 uW. The clock group alone drew 3.35 uW. The flow's tree on clk
was made of clkbuf_16 cells, with three more as delay buffers to balance
the gated subtrees and dummy loads, and each of those cells drew 0.2 to
0.3 uW at 1.024 MHz. Three trees were tried, each through ``make flow``.

.. list-table::
   :header-rows: 1

   * - Tree
     - Hold buffers
     - 0 FS
     - +0.5 FS
   * - Stock, clkbuf_16 with latency balancing
     - 5
     - 6.20 uW
     - 6.23 uW
   * - clkbuf_2, latency balancing, no dummy load
     - 6
     - 3.89 uW
     - 3.91 uW
   * - clkbuf_2, no balancing, no dummy load
     - 41
     - 3.80 uW
     - 3.85 uW
   * - clkbuf_4, no balancing, no dummy load
     - 24
     - 3.85 uW
     - 3.90 uW

Without balancing, the gated clocks arrive late and hold buffers are needed
on the paths from the integrators into the copy, which switch every clock
and draw 0.30 uW. With balancing, the delay buffers on clk draw more than
that. The flow now uses clkbuf_2 without balancing. No further lever (a
rippled first integrator, narrower registers) was needed.

9. Repairs for the whole drawn modulator
========================================

9.1 Held state stepped by the bottom plates
-------------------------------------------

The held differential state moved by 11 to 16 mV over phase 1. In the
extracted integrator each Cs bottom plate coupled 3.6 fF to its own summing
node and 1.3 fF to the other. The capacitor block's metal1 trunks ran in the
order topp, sum_p, botp, botn, sum_n, topn, so botp lay 0.3 um from sum_p and
botn 0.3 um from sum_n over the height of the array, and the bottom plates'
swing of up to 1.76 V differential in phase 1 reached the floating summing
nodes. Two grounded trunks now part the bottom-plate pair from the summing
nodes, and each bottom plate couples 1.55 fF to its own summing node and
1.30 fF to the other (extracted integrator).

The settling bench reads the step over its second phase 1, which has no
dither edge, from just before p1 rises to 40 ns before a normal phase 1
ends. A first reading over the first phase 1, up to 2 ns before the dither
edge, gave 4.6 mV at ss_cold against 1.0 to 1.8 mV elsewhere. At ss_cold
the dither edge came 40 ns after p1, while the common mode was still
recovering from the refresh, so that reading held a transient and not the
held state. The table below gives it before and after the repair (with the CMFB
change of section 9.2 in the second column), on the extracted integrator.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 12.7 mV
     - 1.15 mV
   * - ss_cold
     - 11.0 mV
     - 1.01 mV
   * - ff_hot
     - 14.8 mV
     - 1.77 mV

The step is held to 2 mV by the row hold_step.

9.2 Comparator input halved at the decision
-------------------------------------------

The comparator fires as p1 rises, and the CMFB's refresh capacitors were
joined to the outputs by p1 at the same edge. Their share of charge and the
comparator's kickback cut the differential input at the decision to 0.74 to
0.78 of the settled state (settling bench, -0.64 V state, extracted
integrator, three corners). The CMFB now refreshes in phase 1 and shares in
phase 2, so nothing is switched onto outp and outn at the decision, and the
dummy on cmfb moved to p2b with the share switches. The CMFB block kept
every shape, only its clock rails were renamed, and the integrator's bus
drops to them moved. The least input over the 12 ns around the decision was
then 0.904 to 0.924 of the settled state, and it is 0.919 to 0.939 with the
final comparator (section 2.5), which is what the comparator's own kickback
leaves. The row decision_input holds it to 0.9.

Sharing in phase 2 loads the OTA during integration, so the integration
error at ss_cold rose from 1.0e-3 % to 0.011 % in the CI run that the README
names (0.037 % in the worst mismatch sample), against 0.022 % at tt and
6.8e-3 % at ff_hot in the same run. An earlier run at ff_hot with the first
comparator read 0.081 %. The specification's 0.1 % holds at ss_cold.

9.3 CMFB switches at the slow corner
------------------------------------

The CMFB switches (0.42/0.15 um, LVT NMOS with PMOS) reach about 2.4 MOhm at
0.9 to 1.0 V at ss_cold, so the 50 fF refresh capacitors settle with a
120 ns time constant, four of them in a phase. A remainder only delays the
common-mode loop by a cycle or two, and wider switches would put more
channel charge on cmfb, so the sizes were kept and the cell's comment now
gives these figures. Start-up runs under mismatch as the row
startup_mismatch (10 samples at ss_cold). A single run at ss_cold settles in
20.3 us.

9.4 Fallback operating points in the loop bench
-----------------------------------------------

The loop bench checked only the output common mode of each operating point.
It now also fails when the differential output is more than 1 mV off its
target. Held to the DC paths' level alone, that check failed 8 of 10
mismatch samples at tt and at ss_cold, with the outputs 1.3 to 6.0 mV off,
which is the sample's own OTA offset. The target is therefore the DC paths'
level plus the offset read at the first operating point, and that offset
must itself be within 1 mV of zero when mismatch is off. A post script
(``python/angmod/op_check.py``) fails the run when ngspice's log shows
source stepping or a transient operating point. Gmin
stepping is accepted, because it ends on the full circuit at ngspice's own
tolerance. At ff_hot and 1.62 V the bench converges by true gmin stepping
with 3e-12 V of differential output.

9.5 Sampling error read inside the edge
---------------------------------------

The sampled charge was read at p1's 50 % falling crossing, inside the
switch-charge transient of the edge. It is now read where p2 first rises
past 5 % of the supply after p1 has fallen, when both p1 and p1d are open.
The settling bench also runs at ss_cold with the positive input at 1.0 V
(+0.222 FS), where the input transmission gate is weakest. The sampling error
there is 2.2e-3 %, against 5.1e-5 % at -0.95 FS (row settle_sampling_weak).

9.6 Assembly of the whole modulator
-----------------------------------

The first cut of the top shorted refp to refn. Each reference drops to the
dither on a metal4 strap at the left edge and crosses to it on metal4, and
refp's crossing ran over refn's strap. The two straps were swapped, so that
each crossing leaves from the strap nearer the block. The next cut shorted
both comparator inputs to vdd, because the comparator had grown from 27.2 to
28.0 um and its vdd metal3 met the inputs' lift to metal4. The placement now
uses the final height. The last DRC errors were a metal3 via pad for refp
within 1.2 um of the dither's MIM plates (capm.2b_a, capm.11), moved 1.5 um
out, and a notch between the cmfb via and its track (met2.2), where the via
is now cut to the track's width.

Magic's ``port make`` fails without a message inside a Tcl procedure, so the
first LEF had no pins. The script runs it at the global level. The first LEF
also carried each net's whole geometry as its pin, and after the comparator's
input pair shrank to 2 um the LEF check found the vss pin on an li1 ring that
no metal joined to vss. The two rows of the input quad's rings no longer
touched and met only through the substrate. An li1 strap at each outer edge
now joins them, and the LEF gives each pin as its label's square, with the
rest as obstruction.

The run.sp and cells.spice of the settling and modulator benches in the CI
run that the README names were read. The decks' includes of the
integrator's and modulator's schematics are dropped, and cells.spice holds
angmod_clockgen, angmod_integrator, angmod_comparator and angmod_dither as
netlists extracted by Magic, with the kit's flip-flop as its schematic. In
modulator_drawn it holds the whole extracted angmod_modulator.

9.7 Power of the drawn top
--------------------------

The modulator bench read 14.66 uW at tt and +0.5 FS with only the
integrator and comparator drawn, 15.57 uW with the clock generator and the
dither drawn as well, and the whole extracted top reads 16.04 uW. The clock
generator alone draws 1.91 uW on its extracted cell against 1.10 uW on the
schematic, from the wiring of its row and its bus. The top adds the buses
and straps. With the decimator's 3.85 uW the converter takes 19.89 uW at tt,
0.11 uW under its 20 uW.

The converter's figure first came from a goal over two rows of the whole
modulator's configuration, with the decimator's flow listed as a second
bench there. The sign-off tool requires a command bench of an analog
configuration to name a cell and read the netlist of the run, so the figure
now comes from one bench (``python/angmod/converter.py``) that simulates the
whole extracted top from that netlist at tt and +0.5 FS and routes the
decimator in the run's own folder.

9.8 Decision input on the schematic
-----------------------------------

On the schematics, without any extracted wiring, the settling bench reads
0.849 to 0.888 for decision_input, under the row's 0.9. The comparator's
kickback is shared with the load on outp and outn, and the extracted
integrator and comparator give those nets about 70 fF of wiring, which the
schematics lack. The row is met on the extracted netlists, 0.919 at worst
with the final comparator.

10. Margin and a closed macro
=============================

The runs named in this section are single-bench runs (``signoff sim
signoff/angmod.toml BENCH --corner C --samples 0``) on the extracted blocks
of the commit that carries the change, unless a line names another run. The
figures of record are those of the CI run that the README names.

10.1 Open layers over the top
-----------------------------

Magic's ``lef write -hide`` obstructs each layer only as far as that layer's
own shapes reach. The top has no met5 shapes, so its first LEF left met5 open
over the whole block, and met4 open below y = -35.75 and right of
x = 193.9. The top's script now paints obsm1 to obsm5 over the whole outline
before it writes the LEF (the obstruction layers are locked in the kit's
tech file and are unlocked for this), and ``tests/test_lef.py`` reads the
written LEF and fails where any of met1 to met5 leaves part of the outline
open.

10.2 refp over the clock generator
----------------------------------

refp ran on metal4 for 110 um straight over the clock generator's phase-2
chain. It now runs below the generator beside refn. In ``signoff extract``
of the top, refp's coupling to the generator's own nets fell from 1.845 fF
to 0.250 fF, and refn's from 0.170 fF to 0.014 fF; the README's table of
drawn blocks gives the coupling to each phase line.

10.3 State range with the comparator's offset
---------------------------------------------

The near-zero testbench read the state with the corner's comparator only.
It now runs the coarse sweep twice more with the model's comparator offset
at +30 mV and at -30 mV and reports the largest comparator input of the
three. With Cs/Ci = 1/3 the state peaked at 0.63 V with a nominal
comparator, so a part at the three-sigma offset would pass the 0.63 V to
which the loop bench reads the OTA's gain. Ci is now 8 units with Cs kept
at 2 (Cs/Ci = 1/4), drawn as a common centroid of 4 rows of 5 inside a ring
of dummy units, and the array, the OTA and the CMFB moved 9 um right; the
top grew by the same 9 um.

The near-zero sweep itself also steps by 2.5e-4 FS within 0.01 FS of 0,
±1/4, ±1/3 and ±1/2 FS, where first-order loops idle: 599 inputs of 48
words, and 8 words an input for each offset pass. It takes about 280 s of
one core, so the bench's limit on it is now 2400 s.

10.4 Dither at the new ratio
----------------------------

With the ratio at 1/4 the dither was chosen on the model, in the near-zero
testbench (``vvp`` with ``+params``, seed 1). r is the dither's amplitude
over a full step, (Cs/Ci)·Vref = 0.225 V. The first attempts took the
ss_cold and ff_hot block parameters of the CI run of b116440 with cap_ratio
set to 0.25, and pointed to 0.12 to 0.13 of a step (2.3 um plates):

.. list-table::
   :header-rows: 1

   * - r
     - ss_cold
     - ff_hot
     - typical file
   * - 0.10
     - 0.872 LSB
     - 0.872 LSB
     - –
   * - 0.12
     - 0.856 LSB
     - 0.856 LSB
     - 0.825 LSB
   * - 0.13
     - 0.856 LSB
     - 0.856 LSB
     - –
   * - 0.14
     - 0.938 LSB
     - –
     - 0.875 LSB

The model bench on the new blocks with 2.3 um plates then read 0.938 LSB at
ss_cold (+0.5 FS, r = 0.125), 0.872 at tt and 0.872 at ff_hot, over the
0.9 LSB target. The same testbench with that corner's block parameters and
r set by hand gave the attempts below. Without the model's noise the
ss_cold figure was still 0.859 LSB, and without its slew limit or its kick
0.841 and 0.872, so the worst word is the slow wander of the state near the
inputs where a first-order loop idles, which the triangular window weighs
by about 1/256, and not the OTA's settling.

.. list-table::
   :header-rows: 1

   * - Dither
     - ss_cold
     - tt
     - ff_hot
   * - period 4, r = 0.10
     - 0.872 LSB
     - 0.856 LSB
     - 0.856 LSB
   * - period 4, r = 0.11
     - 0.828 LSB
     - 0.872 LSB
     - 0.856 LSB
   * - period 4, 2.3 um plates (r = 0.12 to 0.125)
     - 0.938 LSB
     - 0.872 LSB
     - 0.872 LSB
   * - period 4, r = 0.14
     - 0.969 LSB
     - –
     - –
   * - period 8, r = 0.10
     - 0.825 LSB
     - –
     - –
   * - period 8, 2.3 um plates
     - 0.872 LSB
     - 0.841 LSB
     - 0.794 LSB
   * - period 8, r = 0.15
     - 0.809 LSB
     - –
     - –

The worst word is erratic in the dither's size. Both periods read 0.77 to
0.87 LSB at most sizes and corners, with single sizes reaching 0.91 to
0.97 LSB (period 8 at tt, 0.953 LSB at r = 0.105). Plates of 2.15 um then
gave r = 0.107, 0.111 and 0.102 at tt, ss_cold and ff_hot, and the model
bench read 0.856, 0.953 (at -0.5 FS) and 0.825 LSB. The same corners'
parameters with the dither scaled by hand gave:

.. list-table::
   :header-rows: 1

   * - Scale of the 2.15 um dither
     - ss_cold
     - tt
     - ff_hot
   * - 0.92
     - 0.872 LSB
     - 0.825 LSB
     - 0.872 LSB
   * - 0.95
     - 0.872 LSB
     - 0.825 LSB
     - 0.841 LSB
   * - 0.98
     - 0.872 LSB
     - 0.859 LSB
     - 0.856 LSB
   * - 1.00 (model bench)
     - 0.953 LSB
     - 0.856 LSB
     - 0.825 LSB
   * - 1.04
     - 0.872 LSB
     - 0.872 LSB
     - 0.872 LSB
   * - 1.07
     - 0.856 LSB
     - 0.841 LSB
     - 0.872 LSB

The period stays at 4, because a period of 8 reads no better and its two
more counter stages would cost about 0.07 uW against the converter's
0.02 uW of room, and the plates are 2.09 um squares, the middle of the
scales from 0.92 to 0.98 at which every corner met 0.9 LSB. With them the
model bench reads 0.856, 0.825 and 0.856 LSB at tt, ss_cold and ff_hot
(r = 0.101, 0.106 and 0.097). A dither that
no input's idle pattern shares, such as a pseudo-random one, is the way to
margin on this row that does not depend on one size. On the extracted dither
with 8 units of Ci at tt the step is 47.1 mV (56.4 mV with 2.3 um plates and
50.0 mV with 2.15 um), and the edge comes 42.5 ns after p1 rises. The
dither's window is re-derived in its configuration: at least 0.07 of a
full step (33 mV of step) and at most what the state range leaves (113 mV).

10.5 Held state at the crossings
--------------------------------

hold_step read 1.87 mV at ff_hot with Ci of 6 units. Each bottom-plate
track still crossed the summing-node trunks on metal2 over metal1, and each
summing-node pin track crossed the bottom-plate trunks. The new array puts
the bottom-plate trunks outside the summing-node trunks with ground trunks
on both sides, and at each crossing the crossed trunks drop to li1 under a
grounded metal1 band. The settling bench then read 0.022 mV at tt, 0.28 mV
at ff_hot and 1.18 mV at ss_cold. The tt figure is so far under the row's
limit that the sign-off tool took it for a figure without its unit prefix,
so the settling bench lists hold_step_mv in as_printed.

10.6 Kickback at the decision
-----------------------------

With Ci of 8 units the state at the settling bench's step is a quarter
smaller, and the comparator's kickback took a larger share of it: 0.930 at
tt against the 0.95 target. The kickback is the channel charge that the
input pair draws from outp and outn as the tail falls, which depends on each
input's gate voltage. Four forms were tried in the settling bench with the
comparator on its schematic and the other blocks extracted (so the figures
read a little higher than on the drawn comparator):

.. list-table::
   :header-rows: 1

   * - Comparator
     - tt
     - ff_hot
   * - input pair alone
     - 0.938
     - 0.934
   * - a device on each input with drain and source on the other side's
       drain
     - 0.973
     - –
   * - the same with its source left open
     - 0.959
     - –
   * - one device a side, gate on the input, drain and source on clk
     - 0.961
     - 0.958
   * - two such devices a side, equal to the input halves
     - 0.984
     - 0.978

The two devices a side hand the channel charge back to their own input as
clk rises, and they take the places of the input quad's four end dummies,
so the quad keeps its neighbours. On the drawn comparator the settling bench
reads 0.977 at tt, 0.972 at ff_hot and 0.981 at ss_cold. They add about
35 fF of gate and junction to p1; the comparator's energy, drawn from vdd,
read 278.8 fJ at ff_hot over 30 samples against 276 fJ before.

10.7 Phase-1 operating point of the new array
---------------------------------------------

In the first CI run with the 8-unit array (commit a4767e4) the integrator's
own loop bench found no phase-1 operating point at tt and ff_hot: gmin and
source stepping ran into a singular matrix and the transient fallback ended
in NaN, so integrator_margin gave no value there. The loop fixture now also
sets nodesets on both outputs and both summing nodes at vcm, where its DC
paths hold them. The integrator bench then reads 81.9 deg at tt and
81.4 deg at ff_hot, and the modulator's loop bench converges at every
corner and in every mismatch sample without a fallback (its post script
checks the log).

The integrator's own bench still loaded the outputs with the comparator's
first input stage (one 5 um pair and its tail). It now carries the stage as
drawn: the tail's two halves, both halves of each input device, the four
kickback cancellers with drain and source on p1, and the precharge devices.
At tt it reads 82.2 deg of phase margin, 73.8 deg in the hold phase and
75.5 dB of gain (integrator_alone with ``signoff sim`` at tt, on the tree
committed as 23fa25a), and 81.8 deg at ff_hot in the CI run of 26eb979.

10.8 CI time of the first run with the new array
------------------------------------------------

The CI of e467b25, on a clean clone, was stopped by the project's CI after
7075 s, and a local run of the same commit had not finished after 100
minutes. Its mean rows gave no value at tt: each modulator run of the mean
bench (32 settling cycles and 128 counted bits, 161 clock periods) takes
about 905 s on one core alone (tt at -0.5 FS, at e467b25 and at b116440
alike, so the new array did not slow it), and about half as long again with
every core busy. With ten ngspice runs on eight cores the tt runs passed
the tool's 30-minute limit. The model bench, which now sweeps near zero
three times (nominal offset and ±30 mV) and is run again at each corner for
the dither counter's fault, added to the load.

A second clean-clone CI run, with the mean bench at 64 bits, ran as slowly:
after 38 minutes the agreement runs had just ended and two of the nine mean
runs had finished, and a 5-period piece of the mean deck took 70 s there
against 25 s alone. Eight such pieces run side by side on this machine take
1.5 times as long as one alone, and the ten processes of CI (eight for the
modulator's configuration, two for the others) take up to 2.8 times as
long. That run was stopped and the CI's load was cut in two ways that leave
every row and limit as it was:

- The mean, offset and agreement benches count 32 bits after 32 settling
  cycles (65 periods, against 161 and 97). The corrected mean is exact for
  any window of the loop's equation, so the window sets only how much a
  state reading weighs. On the 22 records of e467b25's runs (mean, offset,
  agreement and whole-top benches, 64 or 128 bits, every corner) the first
  32 counted bits give the mean of the first 64 within 1.7e-5 FS (0.015 mV
  of input), against the 0.005 FS row; 16 settling cycles would leave up to
  4.5e-5 FS. The whole-top and converter benches keep 64 bits, since the
  converter's power is read over the same window and sits near its row.
- The dither counter's planted fault is caught on the dither's own bench,
  which now counts the line's edges over 16 clocks (row dither_alone_edges,
  8 for the square wave of 4 clocks). With the fault applied it reads 0 at
  every corner (``signoff sim`` of the dither bench on a patched copy), so
  the fault no longer reruns the model bench, 12 minutes a corner. The
  fault still moves the model's figures (the model then runs without a
  dither, and near_zero_words read 1.65 to 1.84 LSB without one, section
  7.1), but no row of the model is what catches it now.

With both changes, and with the model, agreement and whole-top benches
allowed an hour a run, the clean-clone CI run of 26eb979 passed every
configuration in 5074 s of wall time. That is still over the 45 minutes
set for this version. Three runs are recorded: the mean bench at 128 bits
(stopped by the project's CI after 7075 s), at 64 bits (stopped here after
38 minutes with the mean runs unfinished), and at 32 bits with the dither
fault moved (5074 s). The remaining load is the
transistor runs that the locked rows name (nine mean runs, six agreement
runs, ten offset samples, thirteen start-up runs and the whole top), about
2,400 clock periods of the whole modulator at some 5.6 CPU seconds each
alone; the run of b116440, with longer benches, took 1907 s, so this
machine's speed also varies between runs. Fewer runs would drop rows or
samples, so the CI time is left as a recorded miss. The clean-clone CI run
of f7c5d6f, whose circuits, benches and configurations are those of
26eb979, took 1860 s on 8 cores, with every figure of the README's results
table the same: the 45-minute target is met in one run and missed in
another, and the specification's aim of 30 minutes in neither.
