# Raw Reader Test Cases

## 1. Files

The raw files are the known-answer inputs of `tests/test_raw.py`. They were written by ngspice 45 in batch mode (`ngspice -b rc_divider.sp`, run in this folder) from a divider of 1 kΩ and 3 kΩ with 1 pF at its output, so every stored value can be checked against the closed-form response. The garbled file is the ASCII file with its last 100 bytes cut off, and it must be rejected by the reader.

The files are listed in the table below.

| File                    | Contents                                                        |
|-------------------------|-----------------------------------------------------------------|
| `rc_divider.sp`         | Deck that writes both raw files                                 |
| `rc_divider_ascii.raw`  | ASCII raw file, operating point and ac plots (real and complex) |
| `rc_divider_binary.raw` | Binary raw file, ac plot (complex), 1 MHz to 1 GHz              |
| `garbled.raw`           | Truncated copy of `rc_divider_ascii.raw`                        |
