# model: the 1-1-9 split fails masking at a near-constant fraction

The word split 1-1-9 was chosen from the linear shapes of the paper's (11) to
(13), which keep every nested split of 11 bits masked, so the least hardware
won. Bit-true runs at held fractions tell otherwise. With the 9-bit
first-order slice 6 or 7 LSB above zero, the stage carries every 70 or so
cycles, a tone near 1.4 MHz where the path from the DAC to output phase
peaks, and the zeroth-order LSB dither does not whiten it. Its jitter then
reaches 0.89 ps against 0.74 ps of the third-order stage at N = 28 (ratio
1.23), and the quantization jitter rises to 1.21 ps. The three fractions
tried before (1, 683 and 1900) all missed this range.

Fix: the fraction sweep takes 176 fractions, up to 64 LSB either side of the
zero and the half of each stage's slice, and the split is chosen again by the
masking criterion at the worst fraction. 1-2-8, the next in hardware, keeps
every lower stage below 0.62 of the third-order stage, and the worst
quantization jitter falls to 0.90 ps. The RTL's split parameters must follow
(rtl/efm.sv, MSB_BITS = 1, ISB_BITS = 2, LSB_BITS = 8).

Run: model, example characterisation (test input), both channels, 2^16
cycles a fraction, splits 1-1-9 to 1-5-5 in order of hardware.
