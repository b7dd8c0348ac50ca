# Wake extractor: band, garbled input and order

The wake extractor reads the whole-circuit transient and gives the wake-up time (EN to the output within 1 LSB of its final value with READY high), the READY margin and the code error of the code list. In every test case the output settled long before READY rose, so the wake time was READY's own time and the 1 LSB band never set it. A copy with a 2 LSB band passed all tests.

## Output entering the band after READY

A new case raises READY at 2.5 us and releases the output at 2.6 us, after which it settles with a 50 ns time constant to code 1023 (1.423 V). It enters the 1 LSB band 363 ns later, so the wake time from EN at 1 us is 1.963 us. The test allows 6 ns, one sample of the synthetic waveform. With a 2 LSB band the entry comes 35 ns earlier.

We ran the tests on a copy outside the repository, patched to the 2 LSB band. The new case failed (1.927 us against 1.963 us) and the other sixteen tests of the wake extractor passed.

The entry into a band is now interpolated between the last point outside and the next point, in place of the last point outside. The READY margin and the wake time then no longer move by up to one simulator step, which matters since the top bench runs without a maximum step.

## Garbled numbers

A waveform with a valid header and one unreadable number (tests/cases/garbled_top.dat) must fail, naming the line. A value that reads as a number but is not finite (nan) also fails.

## Worst code in both orders

The linearity test of the worst-value search had a case that repeated another, so only one order was checked. It now takes the worst of three values with the largest at either end, and a full sweep with point errors of +0.25 LSB and -0.40 LSB at codes 300 and 700, then with the two swapped. The reported INL code must follow the larger error.

As built: [korladder](../../README.md).
