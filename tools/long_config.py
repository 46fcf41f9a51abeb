"""Writes build/long.toml: the sign-off configuration with every run limit raised.

CI stops the benches of the whole top early (see signoff/wurmep.toml); the runs that make the
README's figures use this copy through `make typical` and `make figures`.
"""

import re
from pathlib import Path

LIMIT_MINUTES = 300

root = Path(__file__).resolve().parent.parent
text = (root / "signoff" / "wurmep.toml").read_text()
text = re.sub(r"(?m)^minutes = \d+$", f"minutes = {LIMIT_MINUTES}", text)
text = 'name = "wurmep-long"\n' + text
target = root / "build" / "long.toml"
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text(text)
