"""Writes the pump trim's code boundaries into mr_kvco_trim.sv, between its generated-rows markers."""

import argparse
import math
import re
import sys
from pathlib import Path

RATIOS = (14, 15, 16)
# D = c7 - c0 over N at which the trim gives code 8. It is the middle, in trim steps, of the
# plan's Kvco window of 1.4 to 2.8 GHz/V at every ratio, so both ends keep about 0.85 of a code.
CENTRE = 79 / 15
STEP = 1.05965
TARGET = Path(__file__).with_name("mr_kvco_trim.sv")
BEGIN = "      // generated rows begin"
END = "      // generated rows end"


def boundaries(ratio):
    """First D of each code from 15 down to 0, and the first past code 0."""
    return [math.ceil(ratio * CENTRE * STEP ** (index - 8 + 0.5)) for index in range(17)]


def rows():
    table = [boundaries(ratio) for ratio in RATIOS]
    lines = []
    for index in range(17):
        label = "default" if index == 16 else f"5'd{index}"
        values = ", ".join(f"10'd{column[index]}" for column in table)
        lines.append(f"      {label}: row = {{{values}}};")
    return lines


def rewrite(text):
    pattern = re.compile(f"(?s)({re.escape(BEGIN)}\n).*?(\n{re.escape(END)})")
    if len(pattern.findall(text)) != 1:
        raise SystemExit(f"{TARGET.name} needs exactly one block of generated rows")
    return pattern.sub(lambda match: match.group(1) + "\n".join(rows()) + match.group(2), text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the file differs from what would be written")
    args = parser.parse_args()
    text = TARGET.read_text()
    written = rewrite(text)
    if args.check:
        if written != text:
            print(f"{TARGET.name}: the trim rows differ from rtl/trim_table.py", file=sys.stderr)
            return 1
        return 0
    TARGET.write_text(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())
