=====================================
angmod real-number model and its SNDR
=====================================

1. Loop model
=============

The model (model/angmod_model.sv, module angmod_model) steps the loop
equation once a clock period. On the rising edge the comparator decides on
the state that the integrator output holds, and bit_out takes the decision
with a nonblocking assignment, as the SR latch does. A state-referred dither
step, where enabled, is then added in phase 1. On the falling edge the
sampled input and the reference step move into Ci through the finite-gain
integrator, the output slews and settles, and the clamp applies.

The ports are listed in the table below.

============  =========  ======================================================
Port          Direction  Meaning
============  =========  ======================================================
clk           input      steps the loop once per rising edge
xin           input      differential input in FS (1 FS = 0.9 V), real
bit_out       output     1 when d = +1, set at the rising edge
============  =========  ======================================================

The real variable state_at_decision holds what the comparator saw at the last
decision, dither included, so that a testbench can read the state for the
corrected mean.

Each clock applies the steps below, with r = Cs/Ci and A the DC gain.

1. Decision: d = +1 when u > offset_v − (hysteresis_v/2)·d_previous, where u
   is the output state.
2. Dither: the output moves by δ·(s[n] − s[n−1]), s being a square wave of
   dither_period clocks.
3. Sampling: the bottom plate moves from the last reference level toward the
   input for sample_s with time constant tau_sample_s.
4. Noise: Gaussian samples of noise_ktc_v and noise_ota_v rms are added to
   the sampled input.
5. Integration: target = α·v + β·r·(x − d·Vref), with
   α = (1 + 1/A)/(1 + (1 + r)/A) and β = 1/(1 + (1 + r)/A).
6. Settling: the error left after the bottom-plate kick slews at
   slew_v_per_s while it exceeds slew_v_per_s·tau_s, then settles linearly
   with tau_s, all within phase_s.
7. Clamp: the output is held within ±swing_v.

The kick is kick_ratio of the bottom-plate step in the wrong direction
(0.43 by default: the capacitor budget gives 0.366 of the step with Ci of
6 units and 0.381 with 8, and the default for 6 units, 0.41, is scaled by
their ratio), so the largest step starts
from about 1.2 V of error and slews first.

2. Parameters
=============

Parameters are read from the file named by +params=FILE, one
``name = value`` line each in SI units. An unknown name or a line of another
form stops the simulation. Without +params the loop is ideal. +seed=N seeds
the noise (1 by default). Gaussian samples come from $random by the
Box-Muller method, because Icarus has no real Gaussian.

The names are listed in the table below, with the value that each takes
without a file.

=============  ==========  ====================================================
Name           Default     Meaning
=============  ==========  ====================================================
vref_v         0.9         differential reference (V)
cap_ratio      1/4         Cs/Ci
dc_gain_db     0 (ideal)   least OTA DC gain over the swing, integrating
slew_v_per_s   0 (ideal)   differential output slew rate in phase 2
tau_s          0 (ideal)   linear settling time constant in phase 2
phase_s        450e-9      time to settle in phase 2
tau_sample_s   0 (ideal)   sampler time constant
sample_s       450e-9      time to sample in phase 1
swing_v        0 (none)    differential output clamp
noise_ktc_v    0           kT/C noise a sample, input-referred, rms (V)
noise_ota_v    0           OTA noise a sample, input-referred, rms (V)
offset_v       0           comparator offset (V)
hysteresis_v   0           comparator hysteresis (V)
dither_period  0 (off)     dither period in clocks, even
dither_step_v  0           state-referred dither amplitude δ (V)
kick_ratio     0.43        kick at the start of phase 2, of the bottom-plate
                           step
=============  ==========  ====================================================

Noise figures are estimates from .noise and kT/C, because ngspice has no
periodic noise analysis and its devices are silent in transient.

3. SNDR
=======

SNDR is taken from a 65536-point FFT of the ±1 bitstream under a periodic
Hann window. The one-sided power of a bin is ``2·|X[k]|²/(N·Σw²)``, so a sine of
amplitude A puts A²/2 into its main lobe. The signal is the tone's bin and
3 bins each side. Noise and distortion are the sum of the other bins from
bin 3 up to 2 kHz (bin 128), so bins 0 to 2, which hold the window's image of
DC, count as neither. A tone that the code finds for itself must lie within
0.01 of a bin, because half a bin off the window leaks about −42 dBc past the
signal bins.

4. Model testbench
==================

The model testbench (tb/angmod_model_tb.sv) drives a sine of +amplitude FS
on +bin of +length points, or a DC input of +dc FS, settles for +settle
clocks and records +record clocks into +out. A sine run writes one bit a
row. A DC run writes the bit and state_at_decision a row, and one more row,
whose state closes the last counted bit.

The bench command angmod.model_bench runs the sweep at one corner. It takes
the block parameters of the corner, or a file given with --params, writes
model.params and model_spectrum.txt (spectrum at peak SNDR) into its folder,
and prints peak_sndr_db, peak_amplitude_dbfs and sndr_db_m<A> for each of 16
amplitudes from −60 to −0.5 dBFS (m6p0 is −6.0 dBFS). The tone is on bin 37
(578 Hz) after 1024 settling clocks, and each amplitude has its own fixed
seed. It then runs the sinc2 decimator's near-zero testbench on the model
with the same parameters and passes on its near_zero_lsb, the input where
the worst word occurred and state_peak_v, the largest comparator input over
the sweep. It fails when a
tool, file or figure is missing. A typical run is started with
``make model``.

5. Results
==========

The sweeps below were run with tests/cases/model_ideal.params and
tests/cases/model_typical.params, whose typical values are estimates from
the budgets (73.8 dB, 8 V/us, 15 ns, swing 0.75 V, kT/C 0.44 mV and OTA
0.3 mV a sample), each with Cs/Ci = 1/4 and the dither step δ set as below
(a full step of the state is 0.225 V, so δ = 0.0180, 0.0228 and 0.0270 V
are 0.08, 0.10 and 0.12 of it). They are not block-testbench figures of a
corner. The dither has a period of 4 clocks. The near-zero column comes
from the decimator's near-zero testbench at 48 words an input, stepped
finely near 0, ±1/4, ±1/3 and ±1/2 FS. They were run with ``python3 -m
angmod.model_bench --params FILE`` on the tree of commit 26eb979.

The peak SNDR and the worst near-zero word are given in the table below.

==========  ========  ==============  ===================  ==============
Loop        δ (V)     Peak SNDR (dB)  At amplitude (dBFS)  Near zero (LSB)
==========  ========  ==============  ===================  ==============
ideal       0         78.0            −0.5                 1.84
ideal       0.0180    72.6            −0.5                 0.88
ideal       0.0228    71.5            −2.0                 0.87
ideal       0.0270    71.2            −2.0                 0.87
typical     0         74.2            −1.0                 1.67
typical     0.0180    72.8            −1.5                 0.88
typical     0.0228    72.5            −1.5                 0.98
typical     0.0270    71.9            −1.5                 0.83
==========  ========  ==============  ===================  ==============

A first-order loop gives a ragged SNDR curve, because its quantisation noise
is patterned. The ideal loop reads 73.1 dB at −2 dBFS and 78.0 dB at
−0.5 dBFS, and below −40 dBFS the idle tones of an input near zero fall in
band. The worst near-zero word does not fall steadily as δ grows: on the
typical parameters δ = 0.0228 V reads 0.98 LSB, between 0.88 and 0.83 on
either side, so the dither's size is chosen on each corner's own
parameters (design notes, section 10.4). A run of the sweep and the
near-zero testbench takes 210 to 280 s of one core on the ideal loop and
456 to 497 s with the typical parameters.

The sweeps above were made before the block benches fed the model. In the CI
run of commit 26eb979 the model ran with the parameters that its bench
measured at each corner, the dither included, with Cs/Ci = 1/4. The state
column is the largest comparator input over the near-zero sweep with the
corner's comparator offset and with it at +30 mV and -30 mV. The figures of
that run are given in the table below.

==========  =========  ==============  ===================  ================  ==========
Corner      δ (V)      Peak SNDR (dB)  At amplitude (dBFS)  Near zero (LSB)   State (V)
==========  =========  ==============  ===================  ================  ==========
tt          0.0228     72.55           −1.5                 0.856             0.503
ss_cold     0.0238     72.27           −1.5                 0.825             0.497
ff_hot      0.0218     73.04           −1.5                 0.856             0.498
==========  =========  ==============  ===================  ================  ==========

