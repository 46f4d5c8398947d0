# ============================================================================
# designs.py  Edited copies of the design file for the tests
# ============================================================================

import re
from pathlib import Path

DESIGN = (Path(__file__).resolve().parent.parent / "design" / "ldo.toml").read_text()


def edit(key, value, table="pass_array", design=DESIGN):
    """The design text with one key of one table set to a value, or dropped when the value is None."""
    head, start, rest = design.partition(f"[{table}]\n")
    assert start, f"no table [{table}]"
    body, following, tail = rest.partition("\n[")
    line = f"{key} = {value}\n" if value is not None else ""
    body, count = re.subn(rf"^{key}\s*=.*\n", line, body + "\n", count=1, flags=re.M)
    assert count == 1, f"no {table}.{key}"
    return head + start + body[:-1] + following + tail
