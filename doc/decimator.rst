=============================
angmod sinc2 decimator
=============================

1. Design
=========

The decimator (``rtl/angmod_sinc2.sv``) turns the modulator's bitstream at
1.024 MHz into 17-bit words at 4 kHz. It is a cascaded integrator-comb filter
of order 2 with a decimation ratio of 256. Two 17-bit integrators run at the
modulator clock, an 8-bit counter makes a strobe every 256 clocks, and two
combs at the strobe form the word. The integrators wrap modulo 2^17, which the
combs undo because no word exceeds 65536. Each word is the sum of 511
consecutive bits weighted by the triangle 1, 2, ..., 256, ..., 2, 1.

The registers that load once a word run on two gated clocks. Each gated clock
comes from the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), a
latch that is open while clk is low followed by an AND gate, placed through
the wrapper ``rtl/angmod_clock_gate.sv``. Icarus simulates the wrapper's latch
and AND gate, and synthesis, where SYNTHESIS is defined, places the kit cell.
The copy clock pulses at the edge before each strobe edge, while the counter
reads 255, and loads a copy of the second integral with the integrator's next
value. That value is what the integrator holds while the strobe is high, so
the words and their timing are the same as with combs on the running
integral. The word clock pulses at the strobe edge and loads the previous
copy, the first comb's previous output, the word and the primed flag. The
combs subtract registers that change twice a word, at the copy edge and at
the strobe edge, so their adders stay still for the other 254 clocks.

The strobe and valid stay on the free-running clock. The strobe enables the
word clock, so it cannot itself be held by that clock. A valid register on
the word clock would only be clocked while the strobe is high, so it could
only ever load 1 and would stay high after the first word.

The routed block holds 113 flip-flops on the three clocks listed below.

.. list-table::
   :header-rows: 1

   * - Clock
     - Pulses
     - Flip-flops
     - Registers
   * - clk
     - every clock
     - 44
     - integral1 (17), integral2 (17), phase (8), strobe, valid
   * - Copy clock
     - edges 256 k
     - 17
     - integral2_copy
   * - Word clock
     - edges 256 k + 1
     - 52
     - integral2_last (17), comb1_last (17), word (17), primed

2. Ports
========

The block has the ports below. The reset is asynchronous and active low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - Modulator clock, 1.024 MHz, rising edge
   * - rst_n
     - input
     - 1
     - Reset, active low, asserted asynchronously and released on the clock
   * - bit_in
     - input
     - 1
     - Modulator decision, 1 for d = +1
   * - word
     - output
     - 17
     - Decimated word, unsigned, held between strobes
   * - valid
     - output
     - 1
     - High for one clock cycle when a new word is loaded

Reset clears every register, so word and valid are 0 until the first valid
word.

3. Word format
==============

The word is an unsigned count from 0 (every bit 0) to 65536 (every bit 1). For
a DC input x in full-scale units (1 FS = 0.9 V differential) the ideal word is
32768 (1 + x), so one LSB at 10 bits is 64 counts. The value 65536 needs
the seventeenth bit and occurs only for a window of ones. A reader that keeps
16 bits must saturate it to 65535.

4. Latency and the first valid word
===================================

Edges are counted from the first rising edge of clk after rst_n is released
(edge 1). The strobe is registered, so the combs load at edges 256 k + 1 for
k = 1, 2, and so on. The word loaded at edge 256 k + 1 holds the bits
registered at edges 256 (k - 2) + 1 to 256 k - 1, with the peak weight at edge
256 (k - 1). The newest bit in a word was therefore registered two edges
before the word appears, and the centre of the window lies 257 clock periods
(251 us) before it.

The first strobe (k = 1) covers only half of the window, because the
integrators hold no history before reset. The decimator gives no word and no
valid pulse for it. The first valid word is loaded at edge 513, about 501 us
after release, and covers exactly the bits of edges 1 to 511.

The timing of the first words is summarised below.

.. list-table::
   :header-rows: 1

   * - Strobe
     - Load edge
     - Bits
     - valid
   * - 1
     - 257
     - 1 to 255, half window
     - low
   * - 2
     - 513
     - 1 to 511
     - high
   * - k
     - 256 k + 1
     - 256 (k - 2) + 1 to 256 k - 1
     - high

5. Timing
=========

The decimator registers bit_in on the rising edge of clk, one clock period
after the comparator made the decision. The comparator must resolve within
100 ns of its clock edge, so bit_in is constrained with an input delay of
100 ns.
The constraints and the corners of the flow (``flow/constraint.sdc`` and
``flow/config.mk``) are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Clock period
     - 976.5625 ns
   * - Input delay, bit_in and rst_n
     - 0 ns minimum, 100 ns maximum
   * - Output delay, word and valid
     - 0 ns minimum, 100 ns maximum
   * - Derate
     - 0.95 early, 1.05 late
   * - Slow Liberty
     - sky130_fd_sc_hd ss, -40 C, 1.60 V
   * - Fast Liberty
     - sky130_fd_sc_hd ff, -40 C, 1.95 V
   * - Hold repair margin
     - 0.1 ns

The release of rst_n is timed as recovery and removal against clk. Its
assertion needs no clock. The enable of each clock gate is timed against the
gate's clock pin by the cell's own setup and hold checks.

The clock tree is built from clkbuf_2 cells without latency balancing,
because the stock tree of clkbuf_16 cells, delay buffers and dummy loads
drew more than half of the block's power. The gated clocks then reach their
registers later than the free-running clock (about 0.35 ns at the fast
corner and 1.5 ns at the slow one), and the flow adds hold buffers on the
paths from the integrators into the copy.

6. Verification
===============

``tb/run_decimator.sh`` builds and runs two testbenches in Icarus around the
real-number model, with the model's default ideal loop, and prints
``failures`` and ``unknown_outputs``.

The decimator testbench restarts the decimator for nine DC inputs from -0.9 to
+0.9 FS and for a 40 Hz sine of 0.85 FS. Each rising edge stores the bit that
the decimator registers. A failure is counted for every word that differs
from the triangular sum of the stored bits, for a valid pulse at any edge
other than 256 k + 2 (k of 2 or more), for a valid word whose window would
reach back before reset, and for a missing word. The first valid word of each
DC input must lie within 512 counts of the last one. While the model's
integrator state spans less than 2 FS, each of the 256 boxcar sums that make
up the triangle is off by less than one bit, so a word is within 256 counts
of its input and two words of one input are within 512 counts of each other.
A word over half a window reads about half of the input's value, at least
1600 counts off at -0.9 FS.

The reset testbench holds rst_n low for four cycles and then samples the 18
output bits in the middle of every cycle for six strobes. Each bit that is X
or Z counts as an unknown output.

``tb/angmod_near_zero_tb.sv`` sweeps DC inputs over ±0.9 FS in steps of
0.05 FS and over ±0.01 FS in steps of 2.5e-4 FS, restarts the decimator for
each, and prints the worst error of every valid word against 32768 (1 + x),
in 10-bit LSBs (``near_zero_lsb``), with the input where it occurred, and the
largest comparator input that the model saw over the sweep
(``state_peak_v``). It runs 48 words for each input by default.

``flow/run_flow.sh`` takes the block through the stock sky130hd flow in
``build/flow`` and prints ``route_violations`` from the detailed router,
``setup_slack_ns`` and ``hold_slack_ns`` from the final report (worst over
both corners, derated), and the power figures of section 7.

7. Power
========

The power is computed from the activity of the routed netlist. The flow
script simulates the final netlist in Icarus with the kit's functional cell
models, driven by the real-number model at a DC input, and records a VCD of
the block over 16 words from the third strobe after reset. A separate
OpenROAD session reads the routed database, its extracted parasitics, the
typical Liberty (tt, 25 C, 1.80 V) and the VCD, and reports the total. The
script fails when a netlist word is more than 256 counts from 32768 (1 + x),
when a word is missing, or when the VCD annotates less than 98 % of the
pins. The script prints the power at 0 FS (``power_zero_uw``) and at +0.5 FS
(``power_half_uw``), and the larger of the two as ``power_uw``. The project
holds ``power_uw`` to 5 uW (row decimator_power_budget), the decimator's share
of a converter of about 20 uW.

Note that the cell models give the flip-flops a unit delay and the gates
none, so glitches in the adders are not counted. A run by hand with the
routed block's typical delays (an SDF written by OpenSTA and annotated in
Icarus on the kit's timing models) read 3.84 uW at +0.5 FS, so those glitches
are small here.

The figures of ``make flow`` are listed below. ``signoff sim
signoff/angmod.toml decimator decimator_flow --corner tt`` reads the same.

.. list-table::
   :header-rows: 1

   * - Input
     - Power
   * - 0 FS
     - 3.80 uW
   * - +0.5 FS
     - 3.85 uW

The split at +0.5 FS, from the same session with ``report_power
-instances``, is given below.

.. list-table::
   :header-rows: 1

   * - Cells
     - Power
   * - integral2 flip-flops
     - 0.92 uW
   * - integral1 flip-flops
     - 0.76 uW
   * - Clock buffers, five on clk and eight on the gated clocks
     - 0.69 uW
   * - Adders, counter, output logic and port buffers
     - 0.61 uW
   * - phase flip-flops
     - 0.39 uW
   * - Hold buffers
     - 0.30 uW
   * - strobe and valid flip-flops, clock gates
     - 0.14 uW
   * - Registers on the gated clocks
     - 0.03 uW

The 44 flip-flops on clk draw 2.2 uW, more than half of the total. Before the
gating, 96 flip-flops on clk read 13.1 uW with the flow's default activity.
