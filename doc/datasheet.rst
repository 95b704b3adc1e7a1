=====================================================
angmod: 10-bit delta-sigma housekeeping ADC, SKY130
=====================================================

1. Description
==============

angmod is a first-order, fully differential switched-capacitor delta-sigma
modulator followed by a sinc2 decimator by 256. It converts near-DC battery,
rail and temperature voltages of ±0.9 V differential at a 0.9 V common mode
into 17-bit words at 4 kHz, with 10-bit accuracy, from a 1.024 MHz clock
(OSR 256, 2 kHz band). It is built in SKY130 for 1.62 to 1.98 V and -40 to
85 C.

The integrator samples onto Cs of 100 fF a side and integrates on Ci of
400 fF a side (Cs/Ci = 1/4), both of 50 fF MIM units, with Ci's eight units
a side in a common centroid with dummies, so that the state peaks near
0.50 V and keeps 10% under the range to which the OTA's gain is read even
with a comparator offset of 30 mV.

The comparator is a clocked StrongARM latch with no static current in place
of a statically biased preamplifier. The first-order loop shapes the latch's
offset and noise out of the band, and the integrator swing absorbs them. A
square-wave dither of 4 clocks, which the decimator nulls, breaks the loop's
idle patterns near 0 FS.

The block diagram is shown below.

.. code-block:: text

               clk --> clockgen --> p1 p1d p2 p2d (and complements)
                                     |
   inp,inn --> sampler --+     +-----+------------------------------+
   refp,refn > dac ------+-> Cs -> sum -> OTA (folded cascode) -----+--> outp,outn --> comparator --> bit --> sinc2 --> word, valid
                         |      (Cs, Ci: cap_mim_m3_1 units)   ^    |    ^  (StrongARM, SR latch)    |
                         |          Ci from out back to sum ---|----+    +-- SC CMFB (vcm)           |
                         |                      dither (÷4) ---+                                     |
                         +------------------- d, db <--------------------------------------------------+

The modulator is hand-written SPICE on the PDK's devices and is drawn as one
block with its LEF (section 9). Its four leaves (the integrator with its
sampler, DAC switches, capacitor array, OTA and CMFB, the comparator, the
clock generator and the dither) are drawn, and every transistor figure below
was simulated on their extracted netlists, or on the whole extracted block
where the table says so. The decimator is synthesisable SystemVerilog,
placed and routed with the stock OpenROAD flow for sky130hd, with its
once-a-word registers on gated clocks.

2. Pin description
==================

The modulator's pins are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - analog, clock and dither supply
   * - clk
     - input
     - 0 / vdd, 1.024 MHz, 50% duty
     - sampling clock, phase 1 while high
   * - inp, inn
     - input
     - 0.9 V ± 0.45 V each
     - differential input, 1 FS = 0.9 V differential
   * - refp, refn
     - input
     - 1.35 V, 0.45 V
     - reference, 0.9 V differential, also the dither's levels
   * - vcm
     - input
     - 0.9 V
     - output and summing-node common mode
   * - ibias
     - input
     - 1 uA into the pin
     - bias of the OTA and the CMFB reference
   * - bit
     - output
     - 0 / vdd
     - decision, valid from the rising edge of phase 1 to the next one

The decimator's pins are listed in the table below. Its ports, latency and
first valid word are described in full in the decimator's own document
(angmod sinc2 decimator, sections 2 to 5).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - the modulator clock, rising edge
   * - rst_n
     - input
     - 1
     - reset, active low, asserted asynchronously, released on the clock
   * - bit_in
     - input
     - 1
     - the modulator's bit
   * - word
     - output
     - 17
     - unsigned word, 32768·(1 + x) for a DC input of x FS
   * - valid
     - output
     - 1
     - high for one clock when a new word is loaded, every 256 clocks

3. Operating conditions
=======================

Every figure in this document holds over the conditions in the table below.
The three sign-off corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low
resistors and capacitors).

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 1.024 MHz, 50% duty, edges of 1 ns, from 1 kOhm
   * - Reference refp, refn
     - 1.35 V and 0.45 V, each from 1 kOhm or less
   * - Common mode vcm
     - 0.9 V from 1 kOhm or less
   * - Bias ibias
     - 1 uA into the pin
   * - Input inp, inn
     - 0.9 V ± 0.45·x V for x from -0.9 to +0.9 FS, each from 10 kOhm or less

4. Electrical characteristics
=============================

The table below gives the worst figure over the three corners unless the
condition names one. Every figure comes from the CI run named in section 10
(``bash .ci/run`` in a fresh clone, 2026-12-24). The column Source says what
was simulated: the model (the real-number loop model with the block
parameters of the same corner), extracted (the four drawn leaves' extracted
netlists under the schematic top), top (the whole modulator extracted as one
block), or the decimator's RTL and routed netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 24 14 14 18

   * - Parameter
     - Condition
     - Figure
     - Limit
     - Source
   * - Peak SNDR in 2 kHz
     - tt, ss_cold, ff_hot
     - 72.55, 72.27, 73.04 dB
     - ≥ 62 dB (66 dB stretch)
     - model
   * - Worst decimated word, DC input
     - across ±0.9 FS, stepped finely near 0, ±1/4, ±1/3 and ±1/2 FS
     - 0.856 LSB at 10 bits
     - ≤ 0.9 LSB
     - model and RTL
   * - Largest comparator input, dither included
     - comparator offset of the corner and ±30 mV, across ±0.9 FS
     - 0.503 V
     - ≤ 0.57 V (the OTA's gain is read to ±0.63 V)
     - model
   * - Corrected-mean error
     - tt, -0.5, 0 and +0.5 FS, 32 bits
     - 5.1e-4 FS
     - ≤ 0.003 FS
     - extracted
   * - Corrected-mean error
     - every corner, -0.5, 0 and +0.5 FS
     - 1.13e-3 FS
     - ≤ 0.005 FS
     - extracted
   * - Corrected-mean error, whole top
     - every corner, +0.5 FS, 64 bits
     - 7.1e-4 FS
     - ≤ 0.005 FS
     - top
   * - Model against transistors
     - ±0.5 FS, 32 bits, every corner
     - 1.03e-3 FS
     - ≤ 0.003 FS
     - model, extracted
   * - Offset, untrimmed
     - tt, sigma of the 10 mismatch samples of one run, too few to bound
       the spread
     - 2.09 mV
     - reported
     - extracted
   * - Modulator power
     - tt (ss_cold, ff_hot), 0 FS
     - 15.7 (13.7, 18.0) uW
     - ≤ 40 uW at tt
     - extracted
   * - Modulator power, whole top
     - tt (ss_cold, ff_hot), +0.5 FS
     - 16.1 (13.9, 18.4) uW
     - ≤ 40 uW at tt
     - top
   * - Converter power
     - tt, +0.5 FS, with the decimator
     - 19.98 uW
     - ≤ 20 uW
     - top, routed
   * - Start-up
     - supply ramp of 10 us from 0 V, also 10 mismatch samples
     - 23.2 us
     - ≤ 100 us
     - extracted
   * - OTA DC gain
     - integrating, 0, ±0.6 and ±0.63 V
     - 73.4 dB
     - ≥ 60 dB
     - extracted
   * - OTA DC gain
     - ff, 1.62 V, 85 C
     - 61.4 dB
     - ≥ 60 dB
     - extracted
   * - Phase margin, differential
     - phase 2 (phase 1)
     - 82.1 (74.8) deg
     - ≥ 60 deg
     - extracted
   * - Phase margin, common mode
     - phase 2 (phase 1)
     - 73.4 (87.7) deg
     - ≥ 60 deg
     - extracted
   * - Sampling settling error
     - ss_cold, largest step (input at 1.0 V)
     - 5.7e-4 % (5.2e-4 %)
     - ≤ 0.1 %
     - extracted
   * - Integration settling error
     - ss_cold, largest step
     - 5.0e-3 %
     - ≤ 0.1 %
     - extracted
   * - Held-state step in phase 1
     - no dither edge
     - 1.06 mV
     - ≤ 1.5 mV
     - extracted
   * - Comparator input at the decision
     - over the settled state, kickback included
     - 0.972
     - ≥ 0.95
     - extracted
   * - Comparator decision time
     - 1 mV beyond offset, 30 samples
     - 3.82 ns
     - ≤ 100 ns
     - extracted
   * - Comparator offset
     - sigma of 30 samples
     - 5.00 mV
     - ≤ 10 mV
     - extracted
   * - Comparator energy
     - per decision, 30 samples
     - 279 fJ
     - ≤ 300 fJ (stretch)
     - extracted
   * - Clock non-overlap, delay
     - ff_hot
     - 8.88 ns, 7.28 ns
     - 3 to 20 ns, ≥ 2 ns
     - extracted
   * - Decimator setup, hold slack
     - slow and fast Liberty, 5% derate
     - 868.2 ns, 0.131 ns
     - ≥ 0 ns
     - routed
   * - Decimator power
     - typical Liberty, activity of its bench at 0 and +0.5 FS
     - 3.85 uW
     - ≤ 5 uW
     - routed

The mismatch rows of the loop, settling and clock-generator benches
(10 samples each) are met too and are listed in the README's results table.

5. Noise and power
==================

5.1 Noise estimates
-------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figures below are estimates from .noise and kT/C. kT/C
noise is 4kT/Cs per sample referred to the differential input, as in the
report on mm-wave delta-sigma design, section 3.3.3, and 4kT/(Cs·OSR) in
band. OTA noise is the noise of the OTA at the top plates of Cs in phase 2,
integrated over the loop's bandwidth from .noise of the integrating
configuration with KLU off, and taken as white from sample to sample. Both
enter the model as Gaussian samples of these sizes. The estimates at each
corner are given in the table below.

.. list-table::
   :header-rows: 1

   * - Estimate
     - tt
     - ss_cold
     - ff_hot
   * - kT/C noise in band
     - 25.4 uV
     - 22.4 uV
     - 27.8 uV
   * - OTA noise in band
     - 18.5 uV
     - 15.5 uV
     - 21.1 uV
   * - OTA thermal density at its input
     - 102 nV/rtHz
     - 83 nV/rtHz
     - 121 nV/rtHz
   * - OTA flicker corner
     - 14 kHz
     - 22 kHz
     - 11 kHz

Their sum, about 31 uV rms at tt, is 11 dB below the 116 uV of in-band noise
that the model's peak SNDR at -2 dBFS implies, so that figure is set mainly by
the first-order loop and the dither.

5.2 Power of each block
-----------------------

The modulator's power counts vdd, the reference inputs, vcm and ibias at
vdd. It is measured whole, on the four drawn leaves and on the whole drawn
top. The clock generator is measured on its own extracted bench, the
comparator from its energy per decision, and the integrator and dither are
the rest. The table below gives the figures at tt.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt
     - Source
   * - Whole drawn top, +0.5 FS
     - 16.1 uW
     - modulator_drawn bench, top
   * - Modulator, four drawn leaves
     - 15.7 uW
     - modulator bench, extracted
   * - Clock generator
     - 1.91 uW
     - clockgen bench, extracted
   * - Comparator and SR latch
     - 0.22 uW (213 fJ at 1.024 MHz, mean of 30 samples)
     - comparator bench, extracted
   * - Integrator, bias and dither
     - 13.6 uW
     - by difference
   * - Decimator
     - 3.85 uW
     - routed netlist's activity at 0 and +0.5 FS, typical Liberty
   * - Converter
     - 19.98 uW
     - converter bench, top and routed

The top's buses and straps add about 0.46 uW to the leaves' figure, and the
clock generator's own wiring about 0.8 uW to its schematic's 1.10 uW (design
notes, section 9.7). The decimator clocks its integrators, phase counter,
strobe and valid on the free-running clock and its once-a-word registers on
two gated clocks (the decimator's own document, section 7).

6. Decimator interface and timing
=================================

The decimator registers bit on the rising clock edge, one clock period after
the comparator decided, and gives a 17-bit word with a one-clock valid pulse
every 256 clocks. Each word is the sum of 511 consecutive bits weighted by
the triangle 1, 2, ..., 256, ..., 2, 1, so a DC input of x FS reads
32768·(1 + x) and one LSB at 10 bits is 64 counts. Valid stays low for the
first strobe after reset, whose window is only half full, so the first valid
word comes 513 clocks (501 us) after reset is released and has a full
window. The dither's period of 4 clocks divides 256, so every word nulls it.

The timing that the flow closes is listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Clock period
     - 976.5625 ns
   * - bit_in input delay
     - 100 ns at most
   * - Derate
     - 0.95 early, 1.05 late
   * - Liberty corners
     - ss, 1.60 V, -40 C and ff, 1.95 V, -40 C
   * - Routing
     - no violation

7. Application information
==========================

Reference. refp and refn supply the DAC's charge, budgeted at 90 fC a cycle
a side at most, and the dither's, about 9.3 fC an edge a side on every second
clock. Every figure above was simulated with sources of 1 kOhm. A source of
higher impedance was not simulated and needs a decoupling capacitor on each
pin.

Bias. ibias takes 1 uA into the pin. The benches drive it from a current
source with 100 MOhm and 1 pF across it.

Clock. The modulator makes its own non-overlapping phases from clk, so a
single clock of 50% duty is enough. The decimator must run on the same clock
edge that the modulator's phase 1 begins with.

Input. Each input pin charges the 100 fF sampling capacitor once a cycle.
Through 10 kOhm the sampled step settles to 5.7e-4 % within phase 1 at
ss_cold. A larger source impedance was not simulated.

Start-up. The common modes settle within 23.2 us of the supply reaching
90%. The decimator should be released from reset after that, so that its
first valid word is a full window of settled bits.

Offset. The offset is untrimmed. The integrator has no offset cancellation
(its top plates return to vcm in phase 1), so the OTA's input offset and the
switches' charge mismatch enter at the input one to one. The 10-sample sigma
in section 4 does not bound the spread, so a system that needs a known offset
must calibrate it.

8. Typical performance curves
=============================

Each curve below was drawn by ``make plots`` (python/angmod/plots.py) from
the run folders of the CI run of commit 26eb979.

.. figure:: angmod_sndr.png

   SNDR in 2 kHz against input amplitude at each corner, model.

.. figure:: angmod_spectrum.png

   Output spectrum at tt near peak SNDR, model, 65536-point Hann window.

.. figure:: angmod_mean_error.png

   Corrected-mean error against DC input at each corner, transistors with the
   four drawn leaves extracted, 32 counted bits.

.. figure:: angmod_comparator_offset.png

   Comparator offset under mismatch at tt, 30 samples, extracted comparator.

9. Layout
=========

9.1 Floorplan
-------------

The modulator is one drawn block, angmod_modulator, of 227.0 × 127.0 um
(28,829 um²), with its LEF written by Magic. The integrator keeps the upper
part, with its switch block, capacitor array, OTA and CMFB on one horizontal
axis of symmetry. The clock generator, the dither and the comparator hang
from one row line below it. Between the integrator and that row runs the
phase bus (the delayed phases and the decision to the switch block), and a
second bus under the row carries p1 and p2 to the dither and the comparator
and the decision back. The comparator's inputs rise on metal4 beside the
CMFB and drop onto the OTA's output columns. The dither's plates reach the
summing nodes on metal4 with a grounded strip between the two lines. Both
references run on metal4 below the clock generator to the dither. vdd
enters at the upper left and vss at the lower right, both on metal3. The
LEF obstructs met1 to met5 over the whole outline, and the integrator and
comparator must be kept free of metal fill, because the summing nodes and
the Ci top plates float in phase 1.

.. figure:: angmod_modulator_layout.png

   The whole drawn modulator.

9.2 Pins
--------

The LEF gives each pin as a 0.6 um square at the block's edge, with every
other shape as obstruction. The table below lists them in the LEF's
coordinates, whose origin is 12 um inside the left edge and 52 um above the
bottom edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Centre (um)
   * - vdd
     - top
     - metal3
     - x = -7.8 (1.6 um wide)
   * - vss
     - bottom
     - metal3
     - x = 212.8 (1.6 um wide)
   * - inp, refp, vcm, refn, inn
     - left
     - metal2
     - y = 49.13, 47.93, 40.00, 32.07, 30.87
   * - clk
     - left
     - metal2
     - y = -27.13
   * - ibias
     - top
     - metal4
     - x = 160.0
   * - bit
     - bottom
     - metal2
     - x = 202.98

9.3 Drawn blocks
----------------

Each block is one Magic script in layout/ that places the PDK's device
generators and paints its own wires over a shared file of painting helpers.
Each passes DRC (KLayout's deck and Magic's full rules) and LVS in its own
configuration, and the rows on each block alone hold on its extracted
netlist. The table below gives their sizes and devices from the CI run
named in section 10.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um²)
     - Devices (extracted)
     - Matching
   * - Integrator
     - 200.8 × 76.1
     - 15,278
     - 181, 20 MIM units with 22 dummies
     - common-centroid array of 4 rows of 5, shielded trunk crossings,
       common-centroid OTA pair, interleaved sources
   * - Comparator
     - 17.2 × 28.0
     - 481.6
     - 30
     - cross-quad input pair between kickback cancellers, latch mirrored
       about the axis
   * - Clock generator
     - 110.1 × 17.9
     - 1,971.9
     - 64
     - p2 and p2b as a matched pair on the bus
   * - Dither
     - 64.3 × 21.7
     - 1,398.8
     - 87, 2 MIM plates
     - plates and line drivers as a symmetric pair
   * - Whole modulator
     - 227.0 × 127.0
     - 28,829
     - 362
     - the blocks above, joined by straight wires

The extracted top adds the wiring of the buses and straps, 1,645 fF of
capacitance over the whole block, which puts the modulator's power at tt
about 0.5 uW above the leaves' own extractions. The design notes keep what
the drawing taught (sections 2.4, 2.5, 6.7 to 6.9, 9 and 10).

10. Verification
================

Every figure above comes from ``signoff run`` on the six configurations in
signoff/, whose last lines read SIGNOFF PASS for each in the CI run of commit
26eb979 (5074 s of wall time on 8 cores). Six planted faults (the clock
generator's ramp, the integrator layout's shared column, the dither
counter's feedback, the decimator's early valid, the comparator layout's
crossed latch and the top's p2 bus track) are each caught by the row or the
LVS they aim at. Not run in CI: periodic noise analysis, which ngspice lacks;
the crossings of the ranges beyond the three corners, which ``make
crossings`` runs and doc/crossings.rst records (last run before the
comparator, clock generator and dither were drawn); antenna rules; and the
decimator's layout as part of one die with the modulator.
