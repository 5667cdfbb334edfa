# ----------------------------------------------------------------------------
# verdicts.py   row verdicts that signoff sim printed
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

ROW_LINE = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<status>met|missed|not measured)"
                      r"(?P<schematic> on the schematic)?: (?P<rest>.*)$")
MEASURED = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(]+?))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)")


class VerdictError(Exception):
    pass


@dataclass(frozen=True)
class Verdict:
    status: str
    value: float | None
    unit: str
    limit: str
    text: str
    schematic: bool = False     # judged on the schematic, not the extracted netlist


def read(path):
    """Each row's verdict in the printed output of one signoff sim run."""
    path = Path(path)
    if not path.is_file():
        raise VerdictError(f"{path}: not written")
    verdicts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if match is None:
            raise VerdictError(f"{path}:{number}: unparsed line {line!r}")
        name, status, rest = match["name"], match["status"], match["rest"]
        schematic = match["schematic"] is not None
        if name in verdicts:
            raise VerdictError(f"{path}:{number}: row {name} printed twice")
        if status == "not measured":
            verdicts[name] = Verdict(status, None, "", "", rest, schematic)
            continue
        measured = MEASURED.match(rest)
        if measured is None:
            raise VerdictError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(measured["value"])
        except ValueError:
            raise VerdictError(f"{path}:{number}: unparsed value {measured['value']!r}") from None
        verdicts[name] = Verdict(status, value, (measured["unit"] or "").strip(), measured["limit"], rest, schematic)
    if not verdicts:
        raise VerdictError(f"{path}: no row verdicts")
    return verdicts
