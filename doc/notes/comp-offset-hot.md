# Comparator offset in the loop at ff_hot

With the trim DAC extracted, the netlist order of the whole reference changed, and with it CI's mismatch draw. The row clamp_after_cal_mismatch (abs(va - vb) after done, three samples at each corner) then read 0.72 mV on sample 2 at ff_hot, against 0.35 mV. The other two samples at ff_hot read 0.19 mV and 0.30 mV, and the worst at tt and ss_cold were 0.29 mV and 0.24 mV (`signoff sim signoff/pawgap.toml startup --corner ff_hot` and `--corner ss_cold`, npn, mirror, resistors and trim DAC extracted).

The code sequence of that sample shows the cause. The search went 16, 8, 12, back to 8, 10, 11 and ended on 10, where the nominal run ends on 15. Every trial from code 11 up was judged past the null, so the comparator in the loop decided about 0.7 mV high.

The comparator bench at ff_hot with 20 mismatch samples (`signoff sim signoff/pawgap.toml comp --corner ff_hot`) gives a residual offset after auto-zero from -0.28 mV to +0.38 mV, with a sigma of 0.164 mV, against 0.097 mV at tt. A successive-approximation search ends up to one LSB below the comparator's threshold, and one LSB of the trim moves va - vb by about 0.3 mV. The clamp error after calibration is therefore bounded only by the residual offset plus one LSB, about 0.7 mV for a sample two sigma out at ff_hot.

The row stays listed. The residual offset has to shrink at 105 C, either by a preamplifier gain that divides the charge injection of the auto-zero switches further, or by smaller and matched switches with dummy halves. A search that ends on the code whose residual is nearest the null (one more comparison at the last code and its neighbour) would halve the quantization term but not the offset.
