"""ngspice deck helpers"""

import re

# Lines of an ngspice log that void a run
ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|cannot open|"
    r"could not find|no such command|too (few|many) parameters|undefined parameter|singular matrix",
    re.IGNORECASE | re.MULTILINE)
