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

The figures below come from one run of ``make crossings`` on commit 5688918,
which is ``signoff sim corners/crossings.toml comparator integrator_loop
settling clockgen startup --corner <the five corners> --samples 0``. The
integrator is the extracted netlist of the drawn layout; the comparator and
the clock generator are schematics. The comparator ran without mismatch, so
its offset is that of the nominal circuit and its mismatch rows were not
judged. Every row of the sign-off configuration that these benches feed was
met at every crossing, and no block stopped working.

The table below gives the loop and settling figures.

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
     - 64.6 dB
     - 79.5 deg
     - 89.4 deg
     - 76.8 deg
     - 81.3 deg
     - 0.0003 %
     - 0.0021 %
   * - ss_high_cold
     - 72.6 dB
     - 80.0 deg
     - 87.8 deg
     - 77.1 deg
     - 78.9 deg
     - 0.0003 %
     - 0.0092 %
   * - ff_low_cold
     - 73.4 dB
     - 79.9 deg
     - 89.4 deg
     - 76.8 deg
     - 80.3 deg
     - 0.0001 %
     - 0.0147 %
   * - ss_lowrc_low_cold
     - 73.8 dB
     - 83.0 deg
     - 90.0 deg
     - 75.7 deg
     - 73.3 deg
     - 0.0005 %
     - 0.0014 %
   * - ff_highrc_high_hot
     - 76.2 dB
     - 80.2 deg
     - 87.8 deg
     - 77.3 deg
     - 79.5 deg
     - 0.0003 %
     - 0.0494 %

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
     - 2.8 mV
     - 6.2 mV
     - 8.88 ns
     - 7.52 ns
     - 1.98 ns
     - 181 fJ
   * - ss_high_cold
     - 18.3 us
     - 1.6 mV
     - 6.0 mV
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
     - 3.7 mV
     - 2.9 mV
     - 9.74 ns
     - 9.77 ns
     - 3.60 ns
     - 163 fJ
   * - ff_highrc_high_hot
     - 15.4 us
     - 4.3 mV
     - 12.4 mV
     - 6.45 ns
     - 4.66 ns
     - 1.37 ns
     - 280 fJ

The least OTA gain, 64.6 dB at ff_low_hot, is the case that the project row
ota_gain_low_supply keeps in CI (ff_hot at 1.62 V). A first run of the same
command on the schematic, before the CMFB's refresh capacitors were enlarged,
failed the start-up bench at four of the five crossings and at tt; the design
notes, section 3.9, give the cause and the fix.
