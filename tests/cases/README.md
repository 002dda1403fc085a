# Test inputs

Every rawfile here is generated and committed with its generator.

| files | generator |
|---|---|
| rc_binary.rawfile, rc_ascii.rawfile, rc_noise.rawfile | `ngspice -b rawfile.sp`, run in this folder |
| empty.rawfile and the copies named garbled, truncated, nan and junk | `python3 broken_copies.py`, run after the deck |

The reader's tests run the deck again and compare its output with the
committed files.
