import re
from pathlib import Path

NUMBER = re.compile(r"[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?")


class RunLogError(Exception):
    pass


# FIGURES OF ONE RUN
# A run's log prints each figure as "name = number". Any error or failed line voids the run. A
# figure printed twice, or not at all where it is required, is refused.
def read_figures(path, names, required=True):
    path = Path(path)
    if not path.is_file():
        raise RunLogError(f"missing {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RunLogError(f"{path} is empty")
    for line in lines:
        if re.search(r"error|failed", line, re.IGNORECASE):
            raise RunLogError(f"{path}: the run reported: {line.strip()}")
    values = {}
    for name in names:
        found = [line[len(name) + 3:].strip() for line in lines if line.startswith(name + " = ")]
        if len(found) > 1 or (required and not found):
            raise RunLogError(f"{path}: {name} printed {len(found)} times")
        if found and not NUMBER.fullmatch(found[0]):
            raise RunLogError(f"{path}: {name} is not a number: '{found[0]}'")
        values[name] = float(found[0]) if found else None
    return values
