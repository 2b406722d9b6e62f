# model: EFM3 quantization alone breaks the 50 ppm window over 10 cycles

The lock case holds the EFM3 bit-true. The loop settles into 50 ppm in
0.4 µs, and with the DAC taking the accumulator word it stays there. With the
EFM3 in, the 10-cycle mean frequency error has a spread near 12 ppm rms and
bursts up to 63 ppm, which recur until the end of the 400 µs run at N = 28, so
the time to hold 50 ppm reads 399 µs. The bursts come from the modulator's
shaped error at 10 MHz per cell behind a 1.5 MHz RC pole, which a 100 ns
window averages only partly, and they grow with the cell step. For the same
reason no Ki keeps the 20-cycle mean within 50/3 ppm with the EFM3 in (22 to
25 ppm even at Ki = 1).

The bursts are the third-order stage's own noise: a conventional EFM3 of 11
bits gives 73 ppm and no dither 60 ppm. The largest 10-cycle mean in tracking
(Ki = 3, N = 28, 27000 cycles at two fractions) follows the cell step and the
RC pole as shown below.

| cell step | RC pole 0.75 MHz | 1.0 MHz | 1.5 MHz | 2.0 MHz |
|---|---|---|---|---|
| 5 MHz | 20 ppm | 24 ppm | 31 ppm | 39 ppm |
| 8 MHz | 35 ppm | 40 ppm | 50 ppm | 62 ppm |
| 10 MHz | 42 ppm | 49 ppm | 63 ppm | 79 ppm |
| 12 MHz | 49 ppm | 58 ppm | 80 ppm | 99 ppm |

Fix: none yet. The tracking gain is chosen on the bang-bang limit cycle alone
(DAC taking the word), which gives Ki = 3. The model prints lock_us with the
EFM3 in, and beside it lock_settle_us without it and lock_noise_ppm, the
largest 10-cycle excursion after phase lock. Holding 50 ppm over every
10-cycle window needs a cell step under about 8 MHz at a 1.5 MHz pole, or a
pole near 1 MHz at 10 MHz a cell. This is open.

Run: model, example characterisation (test input), 40000 cycles from the
preset band, five phase errors at closure, both channels.
