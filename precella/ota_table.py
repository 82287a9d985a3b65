"""The OTA's figures at tt, taken from its sign-off run into a committed table for the sizing module."""

import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "ota_tt.toml"

CELL = "ota"
CORNER = "tt"
TOLERANCE = 0.01
VERDICTS = ("PASS", "OPEN", "PARTIAL")

# table key: (row of signoff/ota.toml, unit it prints)
ROWS = {"g_us": ("ota_g", "uS"), "g_ro": ("ota_g_ro", ""), "cin_ff": ("ota_cin", "fF"), "cout_ff": ("ota_cout", "fF")}

# no row carries the lag, so it is read where the ota_ac bench prints it
LAG_BENCH, LAG = "ota_ac", "g_delay_ns"

# table key: (sizing module's key, scale to SI)
SIZING = {"g_us": ("g", 1e-6), "g_ro": ("g_ro", 1.0), "cin_ff": ("cin", 1e-15), "cout_ff": ("cout", 1e-15),
          LAG: ("delay", 1e-9)}

VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")


@dataclass(frozen=True)
class OtaFigures:
    configuration: str
    netlist: str
    verdict: str
    figures: dict[str, float]


def _number(where: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where}: {text!r} is not a positive finite number")
    return value


def _report(folder: Path, sims: bool = False) -> tuple[str, str]:
    path = folder / "report.json"
    if sims and not path.exists():
        return _sim(folder)
    if not path.is_file():
        raise ValueError(f"{path}: no such report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str) or not report["name"]:
        raise ValueError(f"{path}: names no configuration")
    if report.get("verdict") not in VERDICTS:
        raise ValueError(f"{path}: verdict {report.get('verdict')!r}, the table is taken only from a run that "
                         f"ended {', '.join(VERDICTS)}")
    return report["name"], report["verdict"]


def _sim(folder: Path) -> tuple[str, str]:
    """A folder of signoff sim (build/signoff/NAME.sim.BENCH), which holds no report."""
    match = re.fullmatch(r"(\w+)\.sim\.\w+", folder.name)
    if not match or not (folder / ".signoff").is_file():
        raise ValueError(f"{folder}: no report.json, and not a folder of signoff sim")
    return match.group(1), "SIM"


def _rows(folder: Path) -> tuple[dict[str, float], str]:
    path = folder / "spec/values.csv"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    wanted = {row: (key, unit) for key, (row, unit) in ROWS.items()}
    found: dict[str, float] = {}
    netlists = set()
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != VALUES_COLUMNS:
            raise ValueError(f"{path}: header {header!r}, expected {','.join(VALUES_COLUMNS)}")
        for number, record in enumerate(reader, 2):
            where = f"{path}:{number}"
            if len(record) != len(VALUES_COLUMNS):
                raise ValueError(f"{where}: {len(record)} fields, expected {len(VALUES_COLUMNS)}")
            row, corner, text, unit, netlist = record
            try:
                float(text)
            except ValueError:
                raise ValueError(f"{where}: {text!r} is not a number") from None
            if row not in wanted or corner != CORNER:
                continue
            key, expected = wanted[row]
            if unit != expected:
                raise ValueError(f"{where}: {row} in {unit!r}, expected {expected!r}")
            if key in found:
                raise ValueError(f"{where}: {row} at {CORNER} a second time")
            found[key] = _number(where, text)
            netlists.add(netlist)
    missing = [ROWS[key][0] for key in ROWS if key not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} at {CORNER}")
    if len(netlists) != 1 or not next(iter(netlists)):
        raise ValueError(f"{path}: the rows at {CORNER} come from netlists {sorted(netlists)}, expected one")
    return found, netlists.pop()


def _lag(folder: Path) -> float:
    path = folder / f"spec/{LAG_BENCH}/{CORNER}/run.log"
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.match(rf"\s*{LAG}\s*=\s*(.*?)\s*$", line)
        if match:
            values.append(_number(f"{path}:{number}", match.group(1)))
    if len(values) != 1:
        raise ValueError(f"{path}: {LAG} printed {len(values)} times, expected once")
    return values[0]


def read_run(folder, sims: bool = False) -> OtaFigures:
    """The OTA's figures at tt from a run folder of signoff run (build/signoff/NAME), or with
    sims from one of signoff sim, which the check reads and the table is never taken from."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such run folder")
    configuration, verdict = _report(folder, sims)
    figures, netlist = _rows(folder)
    figures[LAG] = _lag(folder)
    return OtaFigures(f"signoff/{configuration}.toml", netlist, verdict, figures)


def write_table(run: OtaFigures, path=TABLE) -> None:
    lines = ["# generated by python -m precella.ota_table from the run folder of signoff run "
             f"{run.configuration}; rerun it on a new run rather than editing", "",
             "[run]", f'configuration = "{run.configuration}"', f'cell = "{CELL}"', f'netlist = "{run.netlist}"',
             f'corner = "{CORNER}"', "", "[figures]"]
    for key in SIZING:
        lines.append(f"{key} = {run.figures[key]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path=TABLE) -> OtaFigures:
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table (python -m precella.ota_table RUNDIR writes it)")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    source, figures = table.get("run"), table.get("figures")
    if not isinstance(source, dict) or not isinstance(figures, dict):
        raise ValueError(f"{path}: needs a [run] and a [figures] section")
    for key in ("configuration", "cell", "netlist", "corner"):
        if not isinstance(source.get(key), str) or not source[key]:
            raise ValueError(f"{path}: [run] has no {key}")
    if source["cell"] != CELL or source["corner"] != CORNER:
        raise ValueError(f"{path}: holds {source['cell']} at {source['corner']}, expected {CELL} at {CORNER}")
    if set(figures) != set(SIZING):
        raise ValueError(f"{path}: [figures] holds {', '.join(sorted(figures))}, expected "
                         f"{', '.join(sorted(SIZING))}")
    values = {}
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{path}: {key} = {value!r} is not a number")
        values[key] = _number(f"{path}: {key}", repr(float(value)))
    return OtaFigures(source["configuration"], source["netlist"], "", values)


def sizing_figures(path=TABLE) -> dict[str, float]:
    """The table in the sizing module's keys and SI units: g, g_ro, cin, cout and delay."""
    table = read_table(path)
    return {name: table.figures[key] * scale for key, (name, scale) in SIZING.items()}


@dataclass(frozen=True)
class Difference:
    key: str
    table: float
    run: float

    @property
    def relative(self) -> float:
        return self.table / self.run - 1

    @property
    def passed(self) -> bool:
        return abs(self.relative) <= TOLERANCE + 1e-12


def compare(table: OtaFigures, run: OtaFigures) -> tuple[list[str], list[Difference]]:
    """Provenance mismatches and each figure's difference from the run, worst first."""
    problems = []
    if table.configuration != run.configuration:
        problems.append(f"the table comes from {table.configuration}, the run from {run.configuration}")
    if table.netlist != run.netlist:
        problems.append(f"the table comes from the {table.netlist} netlist, the run from the {run.netlist} netlist")
    differences = [Difference(key, table.figures[key], run.figures[key]) for key in SIZING]
    differences.sort(key=lambda difference: -abs(difference.relative))
    return problems, differences


def check(table_path, folder) -> tuple[bool, list[str]]:
    problems, differences = compare(read_table(table_path), read_run(folder, sims=True))
    lines = [f"{difference.key}: table {difference.table:.6g}, run {difference.run:.6g}, "
             f"{difference.relative * 100:+.3f} %{'' if difference.passed else ' FAIL'}" for difference in differences]
    failed = problems + [f"{difference.key} differs by {difference.relative * 100:+.3f} %, more than "
                         f"{TOLERANCE * 100:g} %" for difference in differences if not difference.passed]
    return not failed, lines + failed


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python -m precella.ota_table [--table PATH] RUNDIR\n"
             "       python -m precella.ota_table --check [--table PATH] RUNDIR")
    options = {"--table": TABLE}
    checking = False
    folder = None
    words = list(argv)
    while words:
        word = words.pop(0)
        if word == "--check":
            checking = True
        elif word in options and words:
            options[word] = Path(words.pop(0))
        elif not word.startswith("-") and folder is None:
            folder = Path(word)
        else:
            print(usage)
            return 2
    if folder is None:
        print(usage)
        return 2

    try:
        if checking:
            passed, lines = check(options["--table"], folder)
            print("\n".join(lines))
            print(f"ota_table {'PASS' if passed else 'FAIL'}: {options['--table']} against {folder}")
            return 0 if passed else 1
        run = read_run(folder)
        write_table(run, options["--table"])
    except ValueError as error:
        print(f"ota_table FAIL: {error}")
        return 1
    print(f"wrote {options['--table']} from {folder} ({run.netlist} netlist)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
