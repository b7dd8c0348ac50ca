# Reset test: every output change is checked

The Icarus reset test (`make -C rtl reset`) starts every register of the sequencer unknown, applies reset with DVDD absent, releases it and wakes the sequencer. It used to look for unknown outputs at four moments only, so an output that went unknown between them and recovered was never seen.

After the first check, 1 ns into the power-on reset, the test now checks all thirteen outputs (code_q, bias_en, buf_en, ready) at every change of any of them. It still prints unknown_outputs, which is the sequencer bench's figure, and still counts a wake-up in which READY does not rise.

| Sequencer | Four moments | Every change |
|---|---|---|
| rtl/sequencer.sv | 0 | 0 |
| copy with buf_en loaded from a bit past the top of the counter | 0 | 1 (buf_en unknown at 775 ns) |

The patched copy was built outside the repository. Its buf_en is unknown while the buffer count runs and is set again when the count ends, so it was known at every one of the four moments.

As built: [sequencer](sequencer.md).
