# ----------------------------------------------------------------------------
# report.py
# Pending list check
# ----------------------------------------------------------------------------

import re
import tomllib

from .cells import ROOT

PENDING = ROOT / "signoff" / "pending"
SIGNOFF = ROOT / "signoff"

# Figures and checks that gate accuracy, which may never stand on the pending list.
GATES = (
    ("reference",                  "kit median"),
    ("fit.heldout_error_pct",      "fit error"),
    ("fit.crossover_error_mv",     "crossover"),
    ("fit.pfet_ratio_error_pct",   "crossover"),
    ("derate.excess",              "unseen points"),
    ("derate.written_excess",      "unseen points"),
    ("derate.inversion",           "unseen points"),
    ("path.error_pct",             "timed paths"),
    ("path.chain_derate_error_pct", "timed paths"),
    ("tristate.z_capacitance_error_pct", "second method"),
    ("tristate.disable_excess",    "second method"),
)


class PendingError(Exception):
    pass


# --- Pending list ------------------------------------------------------------------

def pending_rows(text, source="signoff/pending"):
    """[(key, reason)] of the list; a row needs a key and a reason of three words or more."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key, reason = words[0], (words[1].strip() if len(words) > 1 else "")
        if key.count(":") < 1 or not re.fullmatch(r"[\w.*/:+-]+", key):
            raise PendingError(f"{source} line {number}: {key!r} is not a key such as NAME:CHECK:ITEM")
        if len(reason.split()) < 3:
            raise PendingError(f"{source} line {number}: {key} needs a reason of three words or more")
        rows.append((key, reason))
    keys = [key for key, _ in rows]
    if doubled := sorted({key for key in keys if keys.count(key) > 1}):
        raise PendingError(f"{source}: {doubled[0]} stands twice")
    return rows


def spec_figures(folder=SIGNOFF):
    """{(configuration, row name): figure} of every [[spec]] row under signoff/."""
    found = {}
    for path in sorted(folder.glob("*.toml")):
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise PendingError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise PendingError(f"{path}: a [[spec]] row needs a name and a figure")
            found[path.stem, row["name"]] = row["figure"]
    return found


def gate_rows(rows, figures=None):
    """Rows that name an accuracy gate, by its figure or by the [[spec]] row that bounds it."""
    figures = spec_figures() if figures is None else figures
    found = []
    for key, _ in rows:
        parts = re.split(r"[:/]", key)
        if len(parts) >= 3 and parts[1] == "spec" and (parts[0], parts[2]) in figures:
            parts.append(figures[parts[0], parts[2]])
        for figure, kind in GATES:
            if figure in parts or any(part.startswith(figure + ".") or part.endswith("." + figure) for part in parts):
                found.append((key, kind))
    return found


def pending_command(arguments):
    if not PENDING.is_file():
        raise PendingError(f"{PENDING} is missing")
    rows = pending_rows(PENDING.read_text())
    if gates := gate_rows(rows):
        raise PendingError("an accuracy gate stands on the pending list: "
                           + ", ".join(f"{key} ({kind})" for key, kind in gates))
    print(f"signoff/pending: {len(rows)} rows, no accuracy gate among them")
    return 0


def add_parsers(commands):
    check = commands.add_parser("pending", help="check signoff/pending: rows well formed, no accuracy gate")
    check.set_defaults(handler=pending_command)
