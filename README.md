# angmod

angmod is a first-order, fully differential switched-capacitor delta-sigma
modulator in SKY130 at 1.8 V, the housekeeping ADC of a power-management chip.
It converts near-DC battery, rail and temperature voltages of ±0.9 V
differential at a 0.9 V common mode, clocked at 1.024 MHz with an OSR of 256
over a 2 kHz band. A sinc2 decimator by 256 is planned to follow it.

The comparator is a clocked StrongARM latch with no static current, in place of
the usual statically biased preamplifier. The loop shapes the latch's offset and
noise out of the band, and the integrator swing absorbs them. Every block is a
hand-written SPICE subcircuit on the kit's devices.

```
             clk --> clockgen --> p1 p1d p2 p2d (and complements)
                                   |
 inp,inn --> sampler --+     +-----+------------------------------+
 refp,refn > dac ------+-> Cs -> sum -> OTA (folded cascode) -----+--> outp,outn --> comparator --> bit
                       |      (Cs, Ci: cap_mim_m3_1 units)        |    ^  (StrongARM, SR latch)    |
                       |          Ci from out back to sum --------+    +-- SC CMFB (vcm)           |
                       +------------------- d, db <------------------------------------------------+
```

## 1 Results

The table below gives every row of the specification and the project's own
rows, with the worst figure over the corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 85 C). Every figure comes from the CI run
of commit ba74300 on 2026-12-23 (`bash .ci/run` in a fresh clone with an empty
HOME, 724 s of wall time on 8 cores). Its last line was `SIGNOFF OPEN`, so
every item that failed is on the pending list. Schematic figures come from the
hand-written netlists with junction areas and estimated wire loads. Nothing is
extracted yet, so the rows that the specification asks for after extraction
stay open until the integrator is drawn. Noise is not estimated yet.

| Row | Figure | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| sndr_peak | Peak SNDR in 2 kHz | ≥ 62 dB | – | – | model | pending: the model is not built |
| sndr_peak_stretch | Peak SNDR in 2 kHz (stretch) | ≥ 66 dB | – | – | model | pending: the model is not built |
| model_agreement | Corrected mean, model against transistors | ≤ 0.003 FS | – | – | model, schematic | pending: the model is not built |
| mean_typical | Corrected mean error at -0.5, 0, +0.5 FS | ≤ 0.003 FS | 8.70e-5 FS | tt, -0.5 FS | schematic | met |
| mean_corners | Corrected mean error, every corner, no mismatch | ≤ 0.005 FS | 3.05e-4 FS | ff_hot, +0.5 FS | schematic | met |
| power | Modulator power (vdd, references, ibias at vdd) | ≤ 40 uW | 12.3 uW | tt, 0 FS | schematic | met |
| startup | Start-up until both common modes hold within 20 mV | ≤ 100 us | 24.2 us | ss_cold | schematic | met |
| modulator_offset | Input-referred offset sigma, untrimmed (reported) | no limit | 6.87 mV | tt, 10 samples | schematic | reported |
| ota_gain | OTA DC gain, integrating configuration, 0 and ±0.6 V | ≥ 60 dB | 65.3 dB | ss_cold | schematic | met on the schematic, open after extraction |
| ota_phase_margin | Differential loop phase margin, phase 2 | ≥ 60 deg | 84.2 deg | ff_hot | schematic | met on the schematic, open after extraction |
| cmfb_phase_margin | Common-mode loop phase margin, phase 2 | ≥ 60 deg | 84.9 deg | ff_hot | schematic | met on the schematic, open after extraction |
| settle_sampling | Sampling step error at the end of phase 1 | ≤ 0.1 % | 2.0e-4 % | ss_cold | schematic | met on the schematic, open after extraction |
| settle_integration | Largest integration step error at the end of phase 2 | ≤ 0.1 % | 0.0101 % | ss_cold | schematic | met on the schematic, open after extraction |
| comparator_resolve | Decision time for 1 mV beyond the offset | ≤ 100 ns | 3.75 ns | ss_cold, 30 samples | schematic | met |
| comparator_offset | Comparator offset sigma | ≤ 10 mV | 4.27 mV | tt, 30 samples | schematic | met |
| comparator_energy | Energy per decision (stretch) | ≤ 300 fJ | 282 fJ | ff_hot, 30 samples | schematic | met |
| decimator_bench | sinc2 bench: words that differ | 0 | – | – | logic | pending: the decimator is not built |
| decimator_reset | Reset test: unknown outputs | 0 | – | – | logic | pending: the decimator is not built |
| decimator_route | Violations after detailed routing | 0 | – | – | layout | pending: the decimator is not built |
| decimator_setup_slack | Setup slack, slow and fast, 5% derate | ≥ 0 ns | – | – | layout | pending: the decimator is not built |
| decimator_hold_slack | Hold slack, slow and fast, 5% derate | ≥ 0 ns | – | – | layout | pending: the decimator is not built |
| decimator_power | Decimator power (reported) | no limit | – | – | layout | pending: the decimator is not built |
| hold_phase_margin | Differential loop phase margin, phase 1 (own row) | ≥ 60 deg | 79.3 deg | ff_hot | schematic | met |
| hold_cmfb_phase_margin | Common-mode loop phase margin, phase 1 (own row) | ≥ 60 deg | 77.2 deg | ss_cold | schematic | met |
| clock_nonoverlap | Non-overlap of the two phases (own row) | 3 to 20 ns | 6.45 ns | ff_hot | schematic | met |
| clock_delay | Fall delay of p1d and p2d (own row) | ≥ 2 ns | 4.66 ns | ff_hot | schematic | met |
| bit_capture | Decisions missed by the load flip-flop (own row) | 0 | 0 | every corner and input | schematic | met |

The items not built yet (the real-number model, the sinc2 decimator and its
flow, the drawn integrator, the planted faults, the noise estimates, the runs
at the crossings of the ranges and the datasheet) are listed with their
reasons in `signoff/pending`, which CI prints.

## 2 Set-up

The project needs ngspice, the sky130A PDK under `$PDK_ROOT` and the
sign-off tool `signoff`, which are on the design machine. Two commands set up and
run everything from a clone:

```
bash .ci/run          # installs the Python packages into build/venv, then make test
make sim              # the whole modulator at typical, +0.5 FS: corrected mean, bit count, power
```

`make test` runs the pytest tests of the measurement code, then
`signoff run` on every configuration in `signoff/`, then prints
`signoff/pending`. `signoff` is the project's sign-off, and only its last line
decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
item that failed is on the pending list.

## 3 Signal interface

The modulator's ports are listed below.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog and clock supply |
| clk | input | 0 / vdd, 1.024 MHz, 50% duty | sampling clock; phase 1 while high |
| inp, inn | input | 0.9 V ± 0.45 V each | differential input, 1 FS = 0.9 V differential |
| refp, refn | input | 1.35 V, 0.45 V | reference, 0.9 V differential |
| vcm | input | 0.9 V | output and summing-node common mode |
| ibias | input | 1 uA into the pin | bias of the OTA and the CMFB reference |
| bit | output | 0 / vdd | decision, set after the rising edge of phase 1; to be registered on the next rising clk edge |

## 4 Blocks

The cells are in `cells/`, one block a file. Only the leaf cells are listed in
`signoff/angmod.toml`; the testbenches include the two levels above them.

| Cell | Contents |
|---|---|
| angmod_sampler | input, top-plate and summing-node transmission gates, LVT NMOS with PMOS |
| angmod_dac | reference transmission gates on the bottom plates and their gating logic |
| angmod_caps | Cs (100 fF) and Ci (300 fF) of each side in 50 fF cap_mim_m3_1 units |
| angmod_ota | folded-cascode OTA in weak inversion and its bias from ibias |
| angmod_cmfb | switched-capacitor common-mode feedback |
| angmod_clockgen | two-phase non-overlapping clock generator with delayed phases |
| angmod_comparator | StrongARM latch and SR latch |
| angmod_integrator | level: sampler, DAC, capacitors, OTA and CMFB, with split loop ports |
| angmod_modulator | top level: integrator, clock generator and comparator |

## 5 Testbenches

Every transistor row has a plain ngspice deck in `bench/`. The corrected mean
uses N counted decisions with N + 1 integrator states, each read in phase 1 of
its cycle, and is computed by `python/angmod/` after the deck. The bit output
is loaded by a kit sky130_fd_sc_hd__dfxtp_1, whose captured bits are checked
against the decisions (capture_misses).

| Bench | Figures |
|---|---|
| modulator | mean_error, power_uw (and corrected_mean, ones, bits, capture_misses) |
| modulator_offset | offset_mv under mismatch, 10 samples |
| startup | settle_us from a supply ramp of 10 us, and the common-mode errors over the last 10 us |
| integrator_loop | gain_db, phase_margin_deg, cm_phase_margin_deg, hold-phase margins |
| settling | sampling_error_pct, integration_error_pct, output extremes of the step |
| comparator | offset_mv, resolve_ns, energy_fj, 30 samples |
| clockgen | nonoverlap_ns, delay_ns, skew_ns, power_uw |

## 6 Documents

- `doc/design_review.rst`: faults found in the plan, their fixes and the runs
  that cover them.
- `doc/design_notes.rst`: design failures met, with cause and fix.
