# CI run over its time aim, with the ramp as its critical path

## Failure

.ci/run on commit e349ec9 took 58 minutes on 8 cores against the
specification's 30-minute aim, about 460 core minutes. adc_ramp set its
length: each corner ran the ramp, 163 conversions of the whole converter in
one ngspice run, beside the converter's threshold bisection in a second run,
and took 41 to 56 minutes while 16 processes shared the 8 cores. Alone, the
ramp took 16 to 30 minutes a corner.

## Cause

A converter deck costs about the same for each clock period simulated, so one
run of 166 periods cannot finish sooner than its own length, however many
cores are free. The sparse solver that ngspice uses by default was a further
part of each run's time. adc_ramp also ran the encoder's whole OpenROAD flow at
each of its four corners, for a power figure that only the typical corner's
row judges and that is the same at every corner, since it comes from the
typical Liberty.

## Fix

Every deck that a command bench writes (ramp segments, threshold sequences,
yield and model rows) sets `.options klu`. None of them runs .noise, which KLU
breaks. The decks were timed in pairs on the same deck and under the same
load, with these results:

| Deck at tt | Sparse | KLU | Results |
|---|---|---|---|
| Ramp, 163 conversions | 1171 s | 973 s | same 22403 time points and codes, tap errors within 1e-8 mV |
| Converter thresholds, 15 in turn | 640 s | 596 s | levels and taps equal to 9 digits |
| Model row, 15 slices | 55.5 s | 50.2 s | same model_dnl_lsb, taps and levels |
| Yield deck, 5 rows with mismatch | 477 s | 362 s | levels within 1e-14 V, same decisions |

The ramp runs as four segments (conversions 0 to 40, 41 to 81, 82 to 121 and
122 to 162). Each segment is the whole converter from its own power-up and
encoder reset on the same ramp, shifted in time so that every conversion
samples the same input as in one long run. Each segment after the first
starts three conversions early and discards them. The codes, inputs and tap
errors of the kept conversions are joined in order, so missing codes,
non-monotonic steps and sparkles count over the whole ramp, including the
steps across a segment boundary. The supply power is the total energy of the
kept conversions' clock periods over their total time, which is exactly the
window of the single run. The 15 thresholds of the model are bisected in
three decks of five, each starting from its own operating point as the first
threshold of the single deck did. The seven runs share four ngspice
processes. The encoder's flow runs at the tt corner alone, where power_mw is
the analog power plus the routed encoder's. At the other corners adc_ramp
prints power_analog_mw and no power_mw.

## Result

At tt the split run gave every printed figure of the single run unchanged:
no missing code, non-monotonic step or sparkle, the same 15 transition
levels, power_mw of 4.0391 mW, tap errors of 4.391 mV at the edge and
7.005 mV settled, the same model offsets and delay (0.9068 ns) and
level_error_lsb of 0.1. The table of v(vin) minus v(tapk) agreed to its last
printed digit (1 uV) at all 163 conversions, and no conversion of an overlap
differed from the segment before it. The runs took 4.6 to 5.8 minutes for
the segments and 3.6 to 3.7 minutes for the threshold decks at tt, on a
machine shared with other work, against 19.5 and 10.7 minutes for the single
ramp and bisection.

At ss_cold the segments took 5.4 to 6.0 minutes and the threshold decks 3.5 to
3.6 minutes. The figures were those of the single run on the same slice: no
missing code, non-monotonic step or sparkle, transition errors of 0.51, 0.41,
0.21, 0.11, six of -0.09, then 0.01, 0.11, 0.21, 0.31 and 0.41 LSB,
power_analog_mw of 2.604 mW (2.85 mW less the encoder's 0.244 mW), a settled
tap error of 7.72 mV at tap 6 and level_error_lsb of 0.1.

At ff_cold the segments took 4.8 to 5.4 minutes and the threshold decks 3.9 to
4.0 minutes, and the figures again equalled those of the single run: no code
error, transition errors from -0.19 to 0.71 LSB (the top transition 0.71 LSB
late), power_analog_mw of 4.965 mW (5.21 mW less 0.244 mW), an edge tap error
of 8.48 mV at tap 15 and level_error_lsb of 0.1. At ss_hot the segments took
4.4 to 5.5 minutes and the threshold decks 3.6 to 3.8 minutes, with no code
error, transition errors from -0.09 to 0.31 LSB as before, power_analog_mw of
2.813 mW (3.06 mW less 0.244 mW) and level_error_lsb of 0.1. No overlap
conversion differed at any of the four corners.

With mismatch on (make ramp-mismatch), every segment of a sample must be the
same converter. A segment's deck differs from the others only in the ramp
source's end points and the stop time, which draw no random numbers. This was
checked on the second segment's deck at tt with the mismatch models of
sample 1: with the ramp's end point moved, the 24 saved vectors at the first
time point were bit for bit the same, and with another seed they moved by up
to 1.7 mV.
