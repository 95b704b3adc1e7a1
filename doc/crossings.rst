===========================================
angmod short benches at the range crossings
===========================================

1. Corners
==========

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and
capacitors). The five corners below are the crossings of the specification's
ranges that those three do not reach. They are defined in
``corners/crossings.toml``, which includes the sign-off configuration and
lies outside ``signoff/``, so CI never runs them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_high_cold
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_low_cold
     - ff
     - 1.62 V
     - -40 C
     - low
   * - ss_lowrc_low_cold
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_highrc_high_hot
     - ff
     - 1.98 V
     - 85 C
     - high

2. Results
==========

The figures below come from one run of ``make crossings`` on the tree of
commit 979a50b, which is ``signoff sim corners/crossings.toml comparator
integrator_loop settling clockgen startup model --corner <the five corners>
--samples 0``. The integrator is the extracted netlist of the drawn layout;
the comparator, the clock generator and the dither are schematics. The
comparator ran without mismatch, so its offset is that of the nominal circuit
and its mismatch rows were not judged.

That run missed sndr_peak (48.1 dB) and near_zero_words (76.8 LSB) at
ff_low_hot. The model's output clamp came from the level where the OTA's gain
had fallen 6 dB from its value at 0 V, and at fast process and low supply the
gain at 0.6 V is already 10 dB down (61 dB), so the clamp fell to 0.36 V
(design notes, section 7.5). The clamp is now the level where the gain falls
to 40 dB, and the model bench was run again at the five crossings on the
changed code (``signoff sim corners/crossings.toml model``). The other benches
do not use the block parameters, so their figures stand. Every row of the
sign-off configuration that these benches feed is then met at every
crossing, and no block stopped working. An earlier run on commit 5688918,
before the dither, met every row too.

The table below gives the loop and settling figures. The gain is the least
over 0, ±0.6 and ±0.63 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Margin, phase 2
     - CM margin, phase 2
     - Margin, phase 1
     - CM margin, phase 1
     - Sampling error
     - Integration error
   * - ff_low_hot
     - 61.3 dB
     - 79.7 deg
     - 89.4 deg
     - 77.3 deg
     - 81.5 deg
     - 0.0002 %
     - 0.0040 %
   * - ss_high_cold
     - 72.2 dB
     - 80.3 deg
     - 87.8 deg
     - 77.7 deg
     - 79.3 deg
     - 0.0007 %
     - 0.0166 %
   * - ff_low_cold
     - 73.1 dB
     - 80.1 deg
     - 89.4 deg
     - 77.2 deg
     - 80.5 deg
     - 0.0005 %
     - 0.0176 %
   * - ss_lowrc_low_cold
     - 73.4 dB
     - 83.0 deg
     - 89.9 deg
     - 76.5 deg
     - 73.1 deg
     - 0.0002 %
     - 0.0003 %
   * - ff_highrc_high_hot
     - 76.1 dB
     - 80.5 deg
     - 87.8 deg
     - 77.9 deg
     - 79.9 deg
     - 0.00001 %
     - 0.0171 %

The table below gives the start-up, clock and comparator figures. The
common-mode errors are the worst over the last 10 us of the start-up run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up
     - Output CM error
     - Summing CM error
     - Non-overlap
     - Delay
     - Decision time
     - Energy
   * - ff_low_hot
     - 18.3 us
     - 3.9 mV
     - 6.8 mV
     - 8.88 ns
     - 7.52 ns
     - 1.98 ns
     - 181 fJ
   * - ss_high_cold
     - 19.3 us
     - 1.7 mV
     - 6.1 mV
     - 6.33 ns
     - 4.92 ns
     - 2.14 ns
     - 244 fJ
   * - ff_low_cold
     - 21.3 us
     - 2.4 mV
     - 4.7 mV
     - 7.08 ns
     - 7.62 ns
     - 2.64 ns
     - 160 fJ
   * - ss_lowrc_low_cold
     - 22.2 us
     - 4.0 mV
     - 3.1 mV
     - 9.74 ns
     - 9.77 ns
     - 3.60 ns
     - 163 fJ
   * - ff_highrc_high_hot
     - 15.4 us
     - 5.3 mV
     - 12.5 mV
     - 6.45 ns
     - 4.66 ns
     - 1.37 ns
     - 280 fJ

The table below gives the model's figures, from the second run. The swing is
the output level at which the OTA's gain falls to 40 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing
     - Peak SNDR
     - Worst word
     - Largest state
   * - ff_low_hot
     - 0.95 V
     - 72.5 dB
     - 0.894 LSB
     - 0.620 V
   * - ss_high_cold
     - 1.54 V
     - 73.3 dB
     - 0.841 LSB
     - 0.626 V
   * - ff_low_cold
     - 1.06 V
     - 72.8 dB
     - 0.922 LSB
     - 0.620 V
   * - ss_lowrc_low_cold
     - 1.05 V
     - 73.0 dB
     - 0.894 LSB
     - 0.620 V
   * - ff_highrc_high_hot
     - 1.43 V
     - 72.4 dB
     - 0.844 LSB
     - 0.626 V

The least OTA gain, 61.3 dB at ff_low_hot, is the case that the project row
ota_gain_low_supply keeps in CI (ff_hot at 1.62 V).
