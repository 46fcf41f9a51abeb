"""Writes build/long.toml: the sign-off configuration with every run limit raised.

CI stops the long benches early (see signoff/wurmep.toml); the runs that make the README's figures
use this copy through `make typical` and `make figures`.
"""

import re
from pathlib import Path

LIMIT_MINUTES = 150

root = Path(__file__).resolve().parent.parent
text = (root / "signoff" / "wurmep.toml").read_text()
text = re.sub(r"(?m)^minutes = \d+$", f"minutes = {LIMIT_MINUTES}", text)
text = 'name = "wurmep-long"\n' + text

# the counter bench, started from every state, runs only here
text += """
[[bench]]
name = "counter"
deck = "benches/counter.sp"
minutes = 150
post = "python3 -m wurmep.post counter"

[[goal]]
figure = "counter.illegal_steps"
max = 0
"""
target = root / "build" / "long.toml"
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text(text)
