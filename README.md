# angmod

angmod is a first-order, fully differential switched-capacitor delta-sigma
modulator in SKY130 at 1.8 V, the housekeeping ADC of a power-management chip.
It converts near-DC battery, rail and temperature voltages of ±0.9 V
differential at a 0.9 V common mode, clocked at 1.024 MHz with an OSR of 256
over a 2 kHz band, and a sinc2 decimator by 256 turns its bitstream into
17-bit words at 4 kHz. The datasheet is `doc/datasheet.rst`.
The sign-off tool `signoff` is required, and only its last line `SIGNOFF PASS`
means signed off.

The comparator is a clocked StrongARM latch with no static current, in place of
the usual statically biased preamplifier. The loop shapes the latch's offset and
noise out of the band, and the integrator swing absorbs them. Every block is a
hand-written SPICE subcircuit on the kit's devices, drawn by a Magic script of
its own from the kit's device generators. The whole modulator is one drawn
block with a LEF, and every bench simulates the extracted netlists of the
drawn blocks.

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
(1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). Every
figure comes from the CI run of commit f7c5d6f on 2026-12-25 (`bash .ci/run`
in a fresh clone with a copy of shared beside it and an empty HOME, on 8
cores), whose circuits, benches and configurations are those of 26eb979; the
CI run of 26eb979 on 2026-12-24 gave every figure of the table the same.
The run of f7c5d6f exited 0 after 1860 s of wall time, and its last lines were
`SIGNOFF PASS` for each of the six configurations: `angmod.toml` (41 of 41
spec items, 2 of 2 faults caught), and `angmod_integrator.toml`,
`angmod_comparator.toml`, `angmod_clockgen.toml`, `angmod_dither.toml` and
`angmod_modulator.toml` (DRC, LVS, extraction, their rows, the LEF of the
top, and 4 more faults caught).

The column From names what was simulated. "Extracted" means the extracted
layouts (capacitance only) of the four drawn leaves, the integrator,
comparator, clock generator and dither, joined by the modulator's schematic
top. "Top" means the whole drawn modulator extracted as one block, with its
own buses and straps. "Model" is the real-number loop model with the block
parameters that its bench measured at the same corner. The sign-off tool's
status text says "on the schematic" for the modulator configuration's rows
whose benches hold the kit's flip-flop or buffer as a load, because those
kit cells have no layout here. The column Margin is (limit - worst)/limit in
percent for a row with an upper limit, (worst - limit)/limit for a lower
one, the nearer edge for a window, and the distance in dB, degrees or ns
for rows in those units. Earlier versions of this table carried the
schematics' figures beside the extracted ones; the schematics of the
eight-unit array were not run against every row, so that column is not
given here.

| Row | Figure | Limit | Worst | Margin | Where | From | Status |
|---|---|---|---|---|---|---|---|
| sndr_peak | Peak SNDR in 2 kHz | ≥ 62 dB | 72.27 dB | 10.3 dB | ss_cold | model | met |
| sndr_peak_stretch | Peak SNDR in 2 kHz (stretch) | ≥ 66 dB | 72.27 dB | 6.3 dB | ss_cold | model | met |
| model_agreement | Corrected mean, model against transistors, ±0.5 FS | ≤ 0.003 FS | 1.03e-3 FS | 66 % | ff_hot, -0.5 FS | model, extracted | met |
| mean_typical | Corrected mean error at -0.5, 0, +0.5 FS | ≤ 0.003 FS | 5.13e-4 FS | 83 % | tt, -0.5 FS | extracted | met |
| mean_corners | Corrected mean error, every corner, no mismatch | ≤ 0.005 FS | 1.13e-3 FS | 77 % | ff_hot, -0.5 FS | extracted | met |
| power | Modulator power (vdd, references, ibias at vdd) | ≤ 40 uW | 15.7 uW | 61 % | tt, 0 FS | extracted | met |
| startup | Start-up until both common modes hold within 20 mV | ≤ 100 us | 23.2 us | 77 % | ss_cold | extracted | met |
| modulator_offset | Input-referred offset sigma, untrimmed (reported) | no limit | 2.09 mV | – | tt, sigma of the 10 mismatch samples of one run, too few to bound the spread | extracted | reported |
| ota_gain | OTA DC gain, integrating, 0, ±0.6 and ±0.63 V | ≥ 60 dB | 73.4 dB | 13.4 dB | ss_cold | extracted | met |
| ota_phase_margin | Differential loop phase margin, phase 2 | ≥ 60 deg | 82.1 deg | 22.1 deg | ff_hot | extracted | met |
| cmfb_phase_margin | Common-mode loop phase margin, phase 2 | ≥ 60 deg | 73.4 deg | 13.4 deg | ss_cold | extracted | met |
| settle_sampling | Sampling step error at the end of phase 1 | ≤ 0.1 % | 5.7e-4 % | 99 % | ss_cold | extracted | met |
| settle_integration | Largest integration step error at the end of phase 2 | ≤ 0.1 % | 5.0e-3 % | 95 % | ss_cold | extracted | met |
| comparator_resolve | Decision time for 1 mV beyond the offset | ≤ 100 ns | 3.82 ns | 96 % | ss_cold, 30 samples | extracted | met |
| comparator_offset | Comparator offset sigma | ≤ 10 mV | 5.00 mV | 50 % | ff_hot, 30 samples | extracted | met |
| comparator_energy | Energy per decision (stretch) | ≤ 300 fJ | 278.8 fJ | 7.1 % | ff_hot, 30 samples | extracted | met |
| decimator_bench | sinc2 bench around the model: words that differ | 0 | 0 | – | once | RTL | met |
| decimator_reset | Reset test: unknown outputs | 0 | 0 | – | once | RTL | met |
| decimator_route | Violations after detailed routing | 0 | 0 | – | once | routed | met |
| decimator_setup_slack | Setup slack, slow and fast, 5% derate | ≥ 0 ns | 868.2 ns | 868.2 ns | once | routed | met |
| decimator_hold_slack | Hold slack, slow and fast, 5% derate | ≥ 0 ns | 0.131 ns | 0.131 ns | once | routed | met |
| decimator_power | Decimator power at 1.024 MHz (reported) | no limit | 3.85 uW | – | typical Liberty | routed | reported |
| integrator_margin | Phase margin of the integrator alone, phase 2 | ≥ 60 deg | 81.8 deg | 21.8 deg | ff_hot | extracted | met |
| comparator_alone_resolve | Extracted comparator alone, 1 mV beyond its offset | ≤ 100 ns | 3.76 ns | 96 % | ss_cold | extracted | met |
| modulator_drawn | Corrected mean error of the whole top, +0.5 FS, 64 bits | ≤ 0.005 FS | 7.08e-4 FS | 86 % | ff_hot | top | met |
| near_zero_words | Worst full-window word over DC inputs, stepped finely near 0, ±1/4, ±1/3, ±1/2 FS, 10-bit LSB (own row) | ≤ 0.9 LSB | 0.856 LSB | 4.9 % | tt | model, RTL | met |
| state_range | Largest comparator input with the dither, comparator offset of the corner and ±30 mV (own row) | ≤ 0.57 V | 0.503 V | 12 % | tt, +30 mV | model | met |
| hold_phase_margin | Differential loop phase margin, phase 1 (own row) | ≥ 60 deg | 74.8 deg | 14.8 deg | tt | extracted | met |
| hold_cmfb_phase_margin | Common-mode loop phase margin, phase 1 (own row) | ≥ 60 deg | 87.7 deg | 27.7 deg | ss_cold | extracted | met |
| ota_gain_low_supply | OTA gain at ff, 1.62 V, 85 C (own row) | ≥ 60 dB | 61.4 dB | 1.4 dB | ff_hot at 1.62 V | extracted | met |
| settle_low_supply | Integration step error at ff, 1.62 V, 85 C (own row) | ≤ 0.1 % | 0.013 % | 87 % | ff_hot at 1.62 V | extracted | met |
| hold_step | Move of the held state over phase 1 (own row) | ≤ 1.5 mV | 1.06 mV | 30 % | ss_cold | extracted | met |
| decision_input | Comparator input at the decision over the settled state (own row) | ≥ 0.95 | 0.972 | 2.3 % | ff_hot | extracted | met |
| settle_sampling_weak | Sampling error with the positive input at 1.0 V (own row) | ≤ 0.1 % | 5.2e-4 % | 99 % | ss_cold, +0.222 FS | extracted | met |
| startup_mismatch | Start-up in every sample (own row) | ≤ 100 us | 23.2 us | 77 % | ss_cold, 10 samples | extracted | met |
| decimator_power_budget | Decimator power from its bench's activity (own row) | ≤ 5 uW | 3.85 uW | 23 % | typical Liberty | routed | met |
| clockgen_alone_nonoverlap | Non-overlap of the extracted clock generator alone (own row) | 3 to 20 ns | 8.88 to 14.16 ns | 29 % | ff_hot, ss_cold | extracted | met |
| clockgen_alone_delay | Fall delay of p1d and p2d, clock generator alone (own row) | ≥ 2 ns | 7.28 ns | 264 % | ff_hot | extracted | met |
| dither_alone_step | Smaller state step of the two dither edges (own row) | 33 to 113 mV | 45.8 to 49.4 mV | 39 % | ff_hot, ss_cold | extracted | met |
| dither_alone_step_max | Larger state step of the two dither edges (own row) | ≤ 113 mV | 49.6 mV | 56 % | ss_cold | extracted | met |
| dither_alone_delay | Dither edge after p1 rises (own row) | ≥ 10 ns | 31.0 ns | 210 % | ff_hot | extracted | met |
| dither_alone_edges | Edges of the dither's line over 16 clocks (own row) | 8 | 8 | exact | every corner | extracted | met |
| modulator_drawn_power | Power of the whole top at +0.5 FS (own row) | ≤ 40 uW | 16.1 uW | 60 % | tt | top | met |
| converter_power | Whole top plus the routed decimator (own row) | ≤ 20 uW | 19.98 uW | 0.1 % | tt, +0.5 FS | top, routed | met |
| clock_nonoverlap | Non-overlap of the two phases (own row) | 3 to 20 ns | 8.88 to 14.16 ns | 29 % | ff_hot, ss_cold | extracted | met |
| clock_delay | Fall delay of p1d and p2d (own row) | ≥ 2 ns | 7.28 ns | 264 % | ff_hot | extracted | met |
| bit_capture | Decisions missed by the load flip-flop (own row) | 0 | 0 | – | every corner and input | extracted | met |
| ota_gain_mismatch | OTA gain in every sample (own row) | ≥ 60 dB | 73.2 dB | 13.2 dB | ss_cold, 10 samples | extracted | met |
| ota_phase_margin_mismatch | Differential margin, phase 2, every sample (own row) | ≥ 60 deg | 82.3 deg | 22.3 deg | tt, 10 samples | extracted | met |
| cmfb_phase_margin_mismatch | Common-mode margin, phase 2, every sample (own row) | ≥ 60 deg | 73.0 deg | 13.0 deg | ss_cold, 10 samples | extracted | met |
| hold_phase_margin_mismatch | Differential margin, phase 1, every sample (own row) | ≥ 60 deg | 74.5 deg | 14.5 deg | tt, 10 samples | extracted | met |
| hold_cmfb_phase_margin_mismatch | Common-mode margin, phase 1, every sample (own row) | ≥ 60 deg | 87.6 deg | 27.6 deg | ss_cold, 10 samples | extracted | met |
| settle_sampling_mismatch | Sampling error in every sample (own row) | ≤ 0.1 % | 7.2e-3 % | 93 % | ss_cold, 10 samples | extracted | met |
| settle_integration_mismatch | Integration error in every sample (own row) | ≤ 0.1 % | 0.035 % | 65 % | ss_cold, 10 samples | extracted | met |
| clock_nonoverlap_mismatch | Non-overlap in every sample (own row) | 3 to 20 ns | 8.80 to 8.96 ns | 55 % | ff_hot, 10 samples | extracted | met |
| clock_delay_mismatch | Fall delay in every sample (own row) | ≥ 2 ns | 7.20 ns | 260 % | ff_hot, 10 samples | extracted | met |

The rows that this version set out to widen now read, at their worst
corner: state_range 0.503 V against 0.57 V (0.6298 V against 0.63 V
before), near_zero_words 0.856 LSB against 0.9 (1.000 against 1),
hold_step 1.06 mV against 1.5 (1.87 against 2), decision_input 0.972
against 0.95 (0.919 against 0.9), and the dither's step 45.8 to 49.6 mV in
a window of 33 to 113 mV, inside its inner 80% (41 to 105 mV). Rows still
thin, under 10% or a few dB or ns: converter_power (0.1%, the subject of the
power work that follows), decision_input (2.3%), near_zero_words (4.9%),
comparator_energy (7.1%, a stretch row), sndr_peak_stretch (6.3 dB, 9.5% of
its limit, a stretch row), ota_gain_low_supply (1.4 dB) and the decimator's
hold slack (0.131 ns).

**CI time, not held.** The target for this version was a CI run under 45
minutes, and the specification's CI check aims at 30. The run above took
1860 s (31 minutes) and the run of 26eb979 took 5074 s (85 minutes), both
on 8 cores, so the same work meets the 45-minute target in one run and
misses it in another, and neither meets the 30-minute aim. In the runs that
the design notes record (section 10.8), eight ngspice runs side by side each
took 1.5 times as long as one alone, and the ten of CI up to 2.8 times. The
mean, offset and agreement benches now count 32 bits after 32 settling
cycles (161 and 97 clock periods before; the mean moves by at most
1.7e-5 FS), the dither counter's fault runs on the dither's own bench in
place of the model bench, and the longest benches may run an hour before
they are called timed out. The run of b116440, with longer benches, took
1907 s, also on 8 cores, so the machine's own speed varies between runs
too.

The table below gives each drawn block from the same CI run: its size from
the sign-off tool, the devices of its extracted netlist, and LVS.

| Block | Size (um) | Area (um²) | Devices (extracted) | Wiring (fF) | DRC, LVS |
|---|---|---|---|---|---|
| angmod_integrator | 200.8 × 76.1 | 15,278 | 181 | 1,052.7 | clean, match |
| angmod_comparator | 17.2 × 28.0 | 481.6 | 30 | 65.4 | clean, match |
| angmod_clockgen | 110.1 × 17.9 | 1,971.9 | 64 | 218.5 | clean, match |
| angmod_dither | 64.3 × 21.7 | 1,398.8 | 87 | 108.6 | clean, match |
| angmod_modulator | 227.0 × 127.0 | 28,829 | 362 | 1,644.7 | clean, match, LEF checked |

The references reach the dither below the clock generator, clear of its
phase chains. The table below gives the extracted coupling (fF) from each
reference to each phase line in the whole top, from the same run's
extraction of angmod_modulator. refp couples 0.25 fF and refn 0.014 fF to
the clock generator's internal nets; with refp routed over the generator
(`signoff extract` of the top of commit be3337d) these were 1.85 fF and
0.17 fF.

| Reference | p1 | p1b | p1d | p1db | p2 | p2b | p2d | p2db |
|---|---|---|---|---|---|---|---|---|
| refp | 0.082 | 0.114 | 0.068 | 0.102 | 0.081 | 0.106 | 0.005 | 0.003 |
| refn | 0.126 | 0.114 | 0.048 | 0.099 | 0.066 | 0.103 | 0.000 | 0.000 |

The converter (the whole drawn modulator and the routed decimator) takes
19.98 uW at tt and +0.5 FS: 16.13 uW for the modulator with its top wiring
and 3.85 uW for the decimator. With the model's peak SNDR at tt (72.55 dB)
its figure of merit, SNDR + 10 log10(2 kHz / P), is 152.6 dB.

Six planted faults are caught, each a patch applied to a copy: the clock
generator's short ramp by clock_nonoverlap, the integrator layout's shared
column by LVS, the dither counter's lost inverter by dither_alone_edges on
the dither's own bench (it also moves the model's near-zero words, which no
longer catch it, so that CI does not run the model bench again), the
decimator's early valid by decimator_bench, the comparator layout's crossed
latch by LVS, and the top's p2 bus track drawn at p1's height by LVS.

`signoff/pending`, which CI prints, is empty: every row, cell and fault of
the specification is built, measured and met.

## 2 Set-up

The project needs ngspice, Magic, Icarus Verilog, Yosys, OpenROAD with the
stock OpenROAD flow under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT` and
the sign-off tool `signoff`, which are on the design machine. These commands
set up and run everything from a clone:

```
bash .ci/run          # installs the Python packages into build/venv, then make test
make layout           # draws every block and the top into build/layout, with the top's LEF
make sim              # the whole modulator at typical, +0.5 FS: corrected mean, bit count, power
make model            # the loop model's amplitude sweep on the typical parameter file
make decimator        # the decimator's Icarus bench and reset test
make flow             # the decimator through the stock sky130hd flow, into build/flow
make crossings        # short benches and the model at the five crossings of the ranges (outside CI)
make png              # the layout pictures in doc/, with KLayout's Python module ($PYTHON_EXE)
make plots            # the datasheet's curves from the last make test, with matplotlib
```

`make plots` installs matplotlib (requirements-plots.txt) into build/plotvenv;
CI does not need it.

`make test` runs the pytest tests of the measurement code, draws the layout,
runs `signoff run` on every configuration in `signoff/`, then prints
`signoff/pending`. The modulator's configuration (kind models) runs on every
core, while the five drawn blocks' configurations (kind analog: comparator,
clock generator, dither, integrator and the whole modulator) run beside it on
two more, and each log is printed once both are done. `signoff` is the
project's sign-off, and only its last line decides: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every item that failed is on the
pending list.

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

The drawn block's LEF puts each pin as a 0.6 um square on the block's edge,
with everything else as obstruction. The block is 227.0 × 127.0 um, and the
table below gives the pins in the LEF's coordinates.

| Pin | Edge | Layer | Centre (um) |
|---|---|---|---|
| vdd | top | metal3 | x = -7.8 |
| vss | bottom | metal3 | x = 212.8 |
| inp, refp, vcm, refn, inn | left | metal2 | y = 49.13, 47.93, 40.00, 32.07, 30.87 |
| clk | left | metal2 | y = -27.13 |
| ibias | top | metal4 | x = 160.0 |
| bit | bottom | metal2 | x = 202.98 |

The decimator's ports (clk, rst_n, bit_in, word, valid) are listed in the
datasheet, section 2.

## 4 Blocks

The cells are in `cells/`, one block a file. The integrator, comparator, clock
generator and dither are the drawn leaves of the modulator's configuration,
each with its layout, and the integrator's own leaves are listed without one
so that LVS finds their subcircuits. The whole modulator has a configuration
of its own in which only the top is drawn. The decimator is
`rtl/angmod_sinc2.sv` with its clock-gate wrapper `rtl/angmod_clock_gate.sv`,
and the loop model is `model/angmod_model.sv`.

| Cell | Contents |
|---|---|
| angmod_sampler | input, top-plate and summing-node transmission gates, LVT NMOS with PMOS |
| angmod_dac | reference transmission gates on the bottom plates and their gating logic |
| angmod_caps | Cs (100 fF, 2 units) and Ci (400 fF, 8 units) of each side in 50 fF cap_mim_m3_1 units, Cs/Ci = 1/4 |
| angmod_ota | folded-cascode OTA in weak inversion and its bias from ibias |
| angmod_cmfb | switched-capacitor common-mode feedback |
| angmod_clockgen | drawn: two-phase non-overlapping clock generator with delayed phases |
| angmod_dither | drawn: Johnson counter of four kit latches on p1 and p2, a line delay, and a 2.09 um MIM plate a side (about 10 fF, a dither of about 0.10 of a full step) onto the summing nodes, driven between refn and refp |
| angmod_comparator | drawn: StrongARM latch with a cross-quad input pair, kickback cancellers at the quad's ends, and SR latch |
| angmod_integrator | drawn: sampler, DAC, capacitors, OTA and CMFB, with split loop ports |
| angmod_modulator | drawn top: integrator, clock generator, comparator and dither, with its LEF |

## 5 Testbenches

Every transistor row has a plain ngspice deck in `bench/`. The corrected mean
uses N counted decisions with N + 1 integrator states, each read in phase 1 of
its cycle, and is computed by `python/angmod/` after the deck. The bit output
is loaded by a kit sky130_fd_sc_hd__dfxtp_1, whose captured bits are checked
against the decisions (capture_misses). The model, agreement and logic rows
have command benches (`python/angmod/`, `tb/run_decimator.sh`,
`flow/run_flow.sh`), which simulate the blocks through the netlists that the
sign-off tool hands them for the corner.

| Bench | Figures |
|---|---|
| modulator | mean_error, power_uw (and corrected_mean, ones, bits, capture_misses) |
| modulator_offset | offset_mv under mismatch, 10 samples |
| startup | settle_us from a supply ramp of 10 us, and the common-mode errors over the last 10 us |
| integrator_loop | gain_db, phase_margin_deg, cm_phase_margin_deg, hold-phase margins; its post script refuses a fallback operating point |
| settling | sampling_error_pct, integration_error_pct, hold_step_mv, decision_ratio, output extremes of the step, and the dither's delay, change and settling error |
| comparator | offset_mv, resolve_ns, energy_fj, 30 samples |
| clockgen | nonoverlap_ns, delay_ns, skew_ns, power_uw |
| integrator_alone | the loop bench's figures on the integrator alone, loaded by the comparator's input stage as kit devices (its configuration reads phase_margin_deg) |
| model | command: block parameters of the corner, the model's SNDR sweep (peak_sndr_db, sndr_db_m*), the near-zero sweep with the RTL decimator (near_zero_lsb, state_peak_v) and the noise estimates |
| agreement | command: corrected means of the transistor modulator and the model at the same corner and input, 64 bits (mean_difference) |
| decimator | command: failures of the self-checking bench around the model, unknown_outputs of the reset test |
| decimator_flow | command: route_violations, setup_slack_ns, hold_slack_ns, and power_uw from the routed netlist's activity at 0 and +0.5 FS |
| comparator_alone | resolve_ns of the extracted comparator for 1 mV beyond its own offset |
| clockgen_alone | nonoverlap_ns, delay_ns, p2_skew_ns, power_uw of the extracted clock generator under the integrator's load |
| dither_alone | step_mv, step_max_mv and edge_delay_ns of the extracted dither on the summing nodes' load |
| modulator_drawn | the modulator bench on the whole extracted top, 64 counted bits at +0.5 FS (mean_error, power_uw) |
| converter | command: the whole extracted top at tt and +0.5 FS and the routed decimator (converter_power_uw) |

The loop benches share `bench/integrator_fixture.inc` (sources, frozen clock
levels, DC paths and Tian's probes) and `bench/integrator_analysis.inc` (the
analysis).

## 6 Layout

Each drawn block is one Magic script in `layout/`, named after its cell, that
places the kit's device generators (`magic::gencell`) and paints its own wires
over the shared painting helpers of `layout/paint.tcl`. The integrator's
switches, capacitor array with CMFB, and OTA are files of their own
(`int_sw.tcl`, `int_caps.tcl`, `int_ota.tcl`), assembled by
`angmod_integrator.tcl`. `angmod_modulator.tcl` draws the four blocks,
places them and joins them by straight wires, and writes the LEF.

The integrator keeps its four sub-blocks on one horizontal axis of symmetry:
the capacitor array holds the 20 units as a common-centroid pattern of 4
rows of 5 inside a ring of dummies, with ground trunks on both sides of the
bottom-plate and summing-node trunk pairs and a grounded metal1 band under
each place where a track crosses the other pair's trunks, and the OTA's input
pair is a common-centroid quad. The comparator's input pair is a cross-quad
of halves between its kickback cancellers, devices equal to the halves with
source and drain on clk, with the
latch mirrored about the cell's axis, its inputs entering at the top and its
clock and outputs leaving at the bottom. The clock generator is one row of
gate columns whose eight phases leave its top edge as a bus, with p2 and p2b
as a matched pair. The dither's plates sit at its top edge, where the
summing-node lines arrive.

In the top, the clock generator, dither and comparator hang from one row
below the integrator. The phase bus runs between the integrator and that
row, and a second bus under the row carries p1 and p2 to the dither and the
comparator and the decision back. The comparator's inputs rise on metal4
beside the CMFB and drop onto the OTA's output columns, and the dither's
plates reach the summing nodes on metal4 with a grounded strip between the
two lines. Both references run on metal4 below the clock generator, off its
phase chains, to the dither.

The LEF obstructs every routing layer, met1 to met5, over the whole outline
(`tests/test_lef.py` reads the written LEF and fails where any is open), so a
chip routes nothing over the block. The integrator and the comparator take no
metal fill: the summing nodes and the Ci top plates float in phase 1, and
charge coupled into them enters at the loop's input, where it is not shaped.

![Layout of the whole modulator](doc/angmod_modulator_layout.png)

The pictures are made by `layout/plot_layout.py` (`make png`) from the GDS of
the same scripts.

## 7 Documents

- `doc/datasheet.rst`: the datasheet, with its curves.
- `doc/model.rst`: the real-number model, its parameters and the SNDR
  definition.
- `doc/decimator.rst`: the decimator's ports, latency, first valid word,
  timing, clock gating and power.
- `doc/design_review.rst`: faults found in the plan, their fixes and the runs
  that cover them.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: the short benches at the five crossings of the ranges,
  with the command that made them. It was last run before the comparator,
  clock generator and dither were drawn, and was not run again for the
  drawn modulator.
