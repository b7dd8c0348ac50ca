# Settling extractor: ringing steps

The settling extractor takes the settling time as the last moment the output lies outside the 0.5 LSB band around its final value. Its tests used exponential steps only, and on a monotonic waveform the first entry into the band and the last exit from it are the same moment. A version that stopped at the first entry passed every test.

We added an underdamped case to the tests. Both full-scale steps (1.024 V) ring with a 50 ns period under a 100 ns envelope, so the output passes through the band many times before it stays inside. The last exit is found on the analytic waveform by bisection after the last peak of the envelope that still reaches the band, and lies at 753.3 ns. The extractor must return it within 1.5 ns on the rising and the falling step (the waveform is sampled every 1 ns).

We checked the test against a copy of the extractor outside the repository, patched to stop at the first point inside the band. The patched copy returned 487 ns for the ringing step, so the new test failed while the eight older tests still passed. The unpatched extractor passes all nine.

As built: [korladder](../../README.md).
