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
assertion needs no clock.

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
both corners, derated) and ``power_uw``. The power is computed in a separate
OpenROAD session on the routed block with its extracted parasitics and the
typical Liberty (tt, 25 C, 1.80 V), with bit_in toggling at every clock, which
is the pattern near 0 FS, and activity propagated from there.
