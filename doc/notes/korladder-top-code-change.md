# Top bench: code change inside the register hold

The sequencer holds its code register from buf_en rising until READY has risen, so READY always vouches for the code that the buffers were settling to. The top bench checks this in its second wake. EN rises with CODE at 0, CODE moves to 1023 while the register holds, and the output must be within 0.5 LSB of code 0 before READY rises.

The time from EN to buf_en and READY follows the bias block's bias_ok, so it moves with the corner. In the first cut CODE moved at 19.55 us, which was inside the hold at tt and ss_cold but not at ff_hot, where READY rose at 19.53 us. At that corner the in-wake change was never exercised, and no figure showed it.

| Corner | bias_ok after EN (ns) | buf_en, second wake (us) | READY, second wake (us) |
|---|---|---|---|
| tt | 300 | 17.78 | 19.58 |
| ss_cold | 462 | 17.98 | 19.78 |
| ff_hot | 238 | 17.73 | 19.53 |

The times are from the first-cut top bench (schematic, `signoff sim signoff/korladder.toml top --corner C`), with EN rising at 17.027 us. READY rises 36 clock cycles (1.8 us) after buf_en.

## Fix

CODE now moves at 19.2 us, which lies inside the hold at every corner with at least 326 ns to spare at either end. The wake extractor reads buf_en and the bench's code number from the waveform file, and for a wake named with `--code-change-wake` it fails unless the code changes between buf_en and READY and the register keeps its code over that time. It prints how long after buf_en and before READY the change came.

| Corner | Change after buf_en (ns) | Change before READY (ns) | READY margin, second wake (ns) |
|---|---|---|---|
| tt | 1474 | 326 | 556.6 |
| ss_cold | 1374 | 426 | 329.9 |
| ff_hot | 1474 | 326 | 701.9 |

These come from the new deck (schematic, `signoff sim signoff/korladder.toml top --corner C`) with the post line below, on the netlists of the time, in which bias_ok came 235, 336 and 238 ns after EN.

    python3 -m korladder.wake --start 6.025e-6 --codes 0,1023,512,511,31,32,33,992,341,682 --code-change-wake 2

The tests cover a change inside the hold with known times, a change after READY (the first cut's case at ff_hot), a change before buf_en, a register that follows the code while it should hold, a missing second wake and a READY that rises before buf_en.

As built: [korladder](../../README.md).
