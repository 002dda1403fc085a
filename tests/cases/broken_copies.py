"""Writes the broken copies of the rawfiles beside this script: python3 broken_copies.py"""

from pathlib import Path

here = Path(__file__).resolve().parent
binary = (here / "rc_binary.rawfile").read_bytes()
ascii_text = (here / "rc_ascii.rawfile").read_bytes()

# Truncated
(here / "rc_binary_truncated.rawfile").write_bytes(binary[:-100])
(here / "rc_ascii_truncated.rawfile").write_bytes(ascii_text[:len(ascii_text) // 2])

# Garbled header
line = b"No. Variables: 4"
start = binary.index(line)
(here / "rc_binary_garbled.rawfile").write_bytes(
    binary[:start] + bytes(range(200, 200 + len(line))) + binary[start + len(line):])

# Garbled value in the AC plot
ac = ascii_text.index(b"Plotname: AC Analysis")
point = ascii_text.index(b"\n 5\t", ac) + len(b"\n 5\t")
(here / "rc_ascii_garbled.rawfile").write_bytes(
    ascii_text[:point] + b"3.16#27766e+0?" + ascii_text[point + 14:])

# NaN in the transient plot
point = ascii_text.index(b"\n 20\t") + len(b"\n 20\t")
end = ascii_text.index(b"\n", point)
nan_value = ascii_text[:end] + b"\n\tnan" + ascii_text[ascii_text.index(b"\n", end + 1):]
(here / "rc_ascii_nan.rawfile").write_bytes(nan_value)

# Junk after the last plot
(here / "rc_binary_junk.rawfile").write_bytes(binary + b"\x07junk\x00")

# Empty
(here / "empty.rawfile").write_bytes(b"")
