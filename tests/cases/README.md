# Raw Reader Test Cases

## 1. Files

`rc_divider.sp` is the deck behind the known-answer cases of `tests/test_raw.py`. The tests run it with ngspice 45 in batch mode in a temporary folder, so no raw file is kept in the repository. It drives a divider of 1 kΩ and 3 kΩ with 1 pF at its output, so every stored value can be checked against the closed-form response.

The files that the deck and the tests write are listed in the table below.

| File                    | Contents                                                        |
|-------------------------|-----------------------------------------------------------------|
| `rc_divider_ascii.raw`  | ASCII raw file, operating point and ac plots (real and complex) |
| `rc_divider_binary.raw` | Binary raw file, ac plot (complex), 1 MHz to 1 GHz              |
| `garbled.raw`           | The ASCII file with its last 100 bytes cut off, which the reader must reject |

## 2. Quad netlist

`quad_extracted.spice` is the input of `tests/test_aftertrim.py`: a small quad in the form that the capacitance-only extraction writes, in which either diffusion of a finger may be named its drain. The planted-offset bench must find both of M2's fingers, X1 and X2, and no device of M1, the dummy or another subcircuit.

## 3. Cascode netlist

`cascode_extracted.spice` is a cascode cell in the same extracted form, for the probes that find devices by their terminals. The start-up probe must sum the sink's two fingers, X7 and X9 (drain on G, gate on VBN), and no other device, and the headroom bench must find MC2's fingers X2 and X3 and MC1's X1 and X4 in either diffusion order.
