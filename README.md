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

RESULTS_TABLE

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
