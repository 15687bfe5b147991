#!/usr/bin/env python3
"""Linearity record at tt from `make linearity` (build/linearity/NAME): IIP3 and input P1dB."""
from __future__ import annotations

import datetime
import hashlib
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

DOC = ROOT / "doc" / "linearity.md"
CONFIG = "signoff/zapduo.toml"
CORNER = "tt"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# name, bench, --at settings, conditions
RUNS = [
    ("iip3_low", "iip3", {"glow": 1}, "SE, low gain, two tones at 500 and 510 MHz"),
    ("iip3_high", "iip3", {}, "SE, high gain, two tones at 500 and 510 MHz (the iip3 row's bench "
     "and conditions, for comparison)"),
    ("p1db_se", "compress", {"diff": 0, "glow": 0}, "SE, high gain, 500 MHz staircase"),
    ("p1db_se_low", "compress", {"diff": 0, "glow": 1}, "SE, low gain, 500 MHz staircase"),
    ("p1db_diff", "compress", {"diff": 1, "glow": 0}, "DIFF, high gain, 500 MHz staircase"),
    ("p1db_diff_low", "compress", {"diff": 1, "glow": 1}, "DIFF, low gain, 500 MHz staircase"),
]
# bench -> (figure, heading, format)
FIGURES = {
    "iip3": [("iip3_dbm", "IIP3 (dBm)", "{:.1f}"),
             ("pin_tone_dbm", "input per tone (dBm)", "{:.1f}"),
             ("im3_rejection_db", "IM3 under the tones (dB)", "{:.1f}")],
    "compress": [("p1db_dbm", "input P1dB (dBm)", "{:.1f}"),
                 ("gain_ss_db", "small-signal gain from the EMF (dB)", "{:.2f}")],
}


class Miss(ValueError):
    """A run or a figure that the record can't give."""


def run_lines() -> list[str]:
    """One line per run for the Makefile's xargs: NAME BENCH [--at K=V ...]."""
    return [" ".join([name, bench] + [f"--at {k}={v}" for k, v in at.items()])
            for name, bench, at, _ in RUNS]


def figure_lines(path: pathlib.Path) -> dict[str, float]:
    """The "name = number" lines of a log; such a line whose value is no finite number fails."""
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        mm = FIGURE.match(line.strip())
        if not mm:
            continue
        try:
            v = float(mm.group(2))
        except ValueError:
            raise Miss(f"{rel(path)}: {line.strip()!r} does not read as a number") from None
        if not math.isfinite(v):
            raise Miss(f"{rel(path)}: {line.strip()!r} is not finite")
        out[mm.group(1)] = v
    return out


def rel(p: pathlib.Path) -> str:
    p = p.resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def exit_record(runs: pathlib.Path, name: str) -> tuple[int, datetime.datetime, datetime.datetime]:
    """signoff sim's exit status, start and end, as the Makefile wrote them (NAME.rc)."""
    p = runs / f"{name}.rc"
    if not p.is_file():
        raise Miss(f"no {rel(p)}: the run was not started or did not finish")
    parts = p.read_text().split()
    try:
        rc, t0, t1 = (int(x) for x in parts)
    except ValueError:
        raise Miss(f"{rel(p)}: {p.read_text().strip()!r} is not 'status start end'") from None
    utc = datetime.timezone.utc
    return rc, datetime.datetime.fromtimestamp(t0, utc), datetime.datetime.fromtimestamp(t1, utc)


def where_folder(run: pathlib.Path, bench: str, at: dict) -> pathlib.Path:
    """The run's one bench folder, checked against the corner and the `at` settings."""
    found = sorted(p for p in (run / "spec" / bench).glob(f"{CORNER}*") if p.is_dir())
    if len(found) != 1:
        raise Miss(f"{rel(run / 'spec' / bench)}: {len(found)} bench folders at {CORNER}, not one")
    d = found[0]
    tokens = d.name.split("_")
    if tokens[0] != CORNER or len(tokens) % 2 != 1:
        raise Miss(f"{rel(d)}: not a run at {CORNER}")
    got = {}
    for k, v in zip(tokens[1::2], tokens[2::2]):
        try:
            got[k] = float(v)
        except ValueError:
            raise Miss(f"{rel(d)}: setting {k}={v!r} does not read") from None
    if got != {k: float(v) for k, v in at.items()}:
        raise Miss(f"{rel(d)}: run at {got or 'no setting'}, not at {at or 'no setting'}")
    return d


def netlists(run: pathlib.Path) -> tuple[list[str], list[str]]:
    """The cells the run simulated as extracted layout and as schematic (its netlists folder)."""
    try:
        drawn = results.extracted_cells(run)
    except FileNotFoundError as exc:
        raise Miss(str(exc)) from None
    schem = sorted(p.name[:-len(".schematic.spice")]
                   for p in (run / "netlists").glob("*.schematic.spice"))
    return drawn, schem


def netlist_digest(run: pathlib.Path) -> str:
    """A short sha256 of the run's netlists (names and contents), to tell circuits apart."""
    h = hashlib.sha256()
    for p in sorted((run / "netlists").glob("*.spice")):
        h.update(p.name.encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()[:12]


def netlist_words(drawn: list[str], schem: list[str]) -> str:
    a = f"{', '.join(drawn)} extracted" if drawn else "no cell extracted"
    return f"{a}; {', '.join(schem)} schematic" if schem else a


def read_run(runs: pathlib.Path, name: str, bench: str, at: dict, out: dict | None = None) -> dict:
    """One run's figures and provenance (into out, as far as they go); raises Miss with the
    reason."""
    out = {} if out is None else out
    run = runs / name
    rc, t0, t1 = exit_record(runs, name)
    out["start"], out["end"] = t0, t1
    if not run.is_dir():
        raise Miss(f"no run folder {rel(run)}")
    out["netlist"] = netlist_words(*netlists(run))
    out["digest"] = netlist_digest(run)
    if rc != 0:
        log = runs / f"{name}.log"
        first = log.read_text(errors="replace").strip().splitlines()[:1] if log.is_file() else []
        said = f": {first[0].split('; see ')[0]}" if first else ": its log is missing or empty"
        raise Miss(f"signoff sim exited {rc} ({rel(log)}){said}")
    d = where_folder(run, bench, at)
    logs = [d / n for n in ("run.log", "post.log") if (d / n).is_file()]
    if not logs:
        raise Miss(f"{rel(d)}: no run.log or post.log")
    figs: dict[str, float] = {}
    for p in logs:
        figs.update(figure_lines(p))
    missing = [k for k, _, _ in FIGURES[bench] if k not in figs]
    if missing:
        raise Miss(f"{rel(d)}: no {', '.join(missing)} in its logs")
    out["figures"] = {k: figs[k] for k, _, _ in FIGURES[bench]}
    out["folder"] = d
    return out


def write(runs: pathlib.Path, doc: pathlib.Path = DOC) -> list[str]:
    """Writes the record; returns its misses (run name: reason)."""
    got, misses, seen = {}, [], {}
    for name, bench, at, _ in RUNS:
        seen[name] = {}
        try:
            got[name] = read_run(runs, name, bench, at, seen[name])
        except Miss as exc:
            misses.append(f"{name}: {exc}")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    L = ["# zapduo linearity at tt: IIP3 and input 1 dB compression", "",
         f"Generated by doc/linearity.py ({stamp}) from `make linearity`: one `signoff sim "
         f"{CONFIG} BENCH --corner {CORNER} -j 1 --out {rel(runs)}/NAME [--at ...]` run each, "
         "listed below with when it ran and which netlist it simulated (read from the run's "
         "netlists folder). Outside CI: these runs gate nothing. Do not edit.", "",
         "Input powers are available source power (50 ohm in SE, 100 ohm across INA and INB in "
         "DIFF). IIP3 from two tones 10 MHz apart (the iip3 bench; the input per tone and the "
         "third-order products' distance under the tones beside it). Input P1dB from one "
         "amplitude staircase at 500 MHz (the compress bench): where the gain from the source "
         "EMF to V(OUTP) - V(OUTN) first falls 1 dB under its small-signal value, the mean of the "
         "first two steps, which is printed too; a matched port sees half the EMF, so this gain "
         "is 6 dB under the voltage gain of the rows gain_se and gain_diff, and more by the "
         "input's mismatch. Not run here: corners other than tt, and IIP3 in DIFF.", ""]
    L += ["| run | bench | conditions | " + " | ".join(h for b in FIGURES for _, h, _ in FIGURES[b])
          + " | status |"]
    ncol = sum(len(v) for v in FIGURES.values())
    L.append("|---" * (ncol + 4) + "|")
    for name, bench, at, cond in RUNS:
        cells = []
        for b in FIGURES:
            for k, _, fmt in FIGURES[b]:
                if b != bench:
                    cells.append("")
                elif name in got:
                    cells.append(fmt.format(got[name]["figures"][k]))
                else:
                    cells.append("miss")
        status = "ran" if name in got else "miss (below)"
        L.append(f"| {name} | {bench} | {cond} | " + " | ".join(cells) + f" | {status} |")
    L += ["", "Runs:", ""]
    for name, bench, at, _ in RUNS:
        setting = " ".join(f"--at {k}={v}" for k, v in at.items())
        cmd = f"`{bench}{' ' + setting if setting else ''}`"
        r = seen[name]
        if "start" not in r:
            L.append(f"- {name}: {cmd}: miss, no record of the run.")
            continue
        mins = (r["end"] - r["start"]).total_seconds() / 60
        where = rel(r["folder"]) if "folder" in r else rel(runs / name)
        net = f"; {r['netlist']} (netlists sha256 {r['digest']})" if "digest" in r else ""
        L.append(f"- {name}: {cmd}, {r['start']:%Y-%m-%d %H:%M} to {r['end']:%H:%M} UTC "
                 f"({mins:.1f} min), {where}{net}" + ("." if name in got else "; miss."))
    digests = {r["digest"] for r in seen.values() if "digest" in r}
    if len(digests) > 1:
        L += ["", "The runs did not all simulate the same netlists (their digests differ): the "
              "figures come from more than one circuit."]
    elif digests:
        L += ["", f"Every run whose netlists are there simulated the same ones (sha256 "
              f"{digests.pop()})."]
    L += ["", "Misses:", ""]
    L += [f"- {ms}" for ms in misses] or ["- none: every run ended and printed its figures."]
    L.append("")
    doc.write_text("\n".join(L))
    return misses


def main(argv: list[str]) -> int:
    if len(argv) > 1 and argv[1] == "runs":
        print("\n".join(run_lines()))
        return 0
    if len(argv) < 2 or argv[1] != "write":
        print("usage: doc/linearity.py runs | write [RUNS] [--doc FILE]")
        return 2
    rest = argv[2:]
    doc = DOC
    if "--doc" in rest:
        i = rest.index("--doc")
        doc = pathlib.Path(rest[i + 1])
        rest = rest[:i] + rest[i + 2:]
    runs = pathlib.Path(rest[0]) if rest else ROOT / "build" / "linearity"
    misses = write(runs, doc)
    print(f"linearity.py: wrote {doc}" + (f"; {len(misses)} missed" if misses else ""))
    for ms in misses:
        print(f"  miss: {ms}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
