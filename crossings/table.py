#!/usr/bin/env python3
"""The crossings table of zapduo, from the runs of `make crossings`.

    table.py runs            the runs to make, one line each: NAME BENCH...  (every crossing of
                             crossings/crossings.toml, then the reference corners)
    table.py worst           the same for the worst crossings (least margin on NF, on Sdd11), with
                             the long benches added; reads the first runs
    table.py write [OUT]     writes the table (default doc/crossings.md)

Each run is `signoff sim crossings/crossings.toml BENCH... --corner NAME -j 1
--out build/crossings/NAME` (crossings/run.sh), its output in build/crossings/logs/NAME.log and
its exit status in NAME.rc.  Figures are the "name = number" lines of each bench's run.log and
post.log; limits are the rows of signoff/zapduo.limits.toml (the specification) and of
signoff/zapduo.toml (the project's own).  A missing run, bench or figure, a bench or row that
signoff says gave no value, an ngspice error, a post script that could not measure, or a figure
line that does not read as a number fails: `write` still writes the table, with the failures in
it, and exits 1.  A missed limit is a result, not a failure.
"""
from __future__ import annotations

import datetime
import hashlib
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "crossings.toml"
LIMITS = ROOT / "signoff" / "zapduo.limits.toml"
PROJECT = ROOT / "signoff" / "zapduo.toml"
BOARD = ROOT / "benches" / "board.sp"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"

SHORT = ("ac_se", "ac_diff", "noise_se", "power", "modes")   # at every crossing
LONG = ("ring", "tran")                                      # at the worst ones
REFERENCES = ("tt", "ss_hot")       # locked corners beside them
WORST_ROWS = ("nf", "s11_diff")     # rows naming the worst
CURRENTS = ("id_m1_ma", "id_m2_ma")  # printed by ac_se and ac_diff

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class TableError(ValueError):
    """A run, figure or file that the table needs is missing or unreadable."""


# inputs
def read_toml(path: pathlib.Path) -> dict:
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise TableError(f"{path}: {exc}") from None


def corners(config: pathlib.Path, limits: pathlib.Path) -> tuple[list[dict], list[dict], dict]:
    """(crossings, references, locked) corners."""
    own = read_toml(config).get("corner", [])
    if not own:
        raise TableError(f"{config}: no corner")
    locked = {c["name"]: c for c in read_toml(limits).get("corner", [])}
    missing = [r for r in REFERENCES if r not in locked]
    if missing:
        raise TableError(f"{limits}: no reference corner {', '.join(missing)}")
    return own, [locked[r] for r in REFERENCES], locked


def rows(limits: pathlib.Path, project: pathlib.Path) -> list[dict]:
    """Rows with a min or max, the project's marked own."""
    out = []
    for path, own in ((limits, False), (project, True)):
        for r in read_toml(path).get("spec", []):
            if "figure" not in r or "." not in r["figure"]:
                raise TableError(f"{path}: row {r.get('name')} has no BENCH.NAME figure")
            if "min" not in r and "max" not in r:
                continue
            out.append(dict(r, own=own))
    return out


def default_dcr(board: pathlib.Path) -> float:
    """The choke DCR of board.sp."""
    if not board.is_file():
        raise TableError(f"{board}: no such file")
    m = re.search(r"^\.param\s+dcr\s*=\s*(\S+)\s*$", board.read_text(), re.M)
    if not m:
        raise TableError(f"{board}: no '.param dcr=' line")
    return float(m.group(1))


def parse_figures(text: str, where: str) -> dict[str, float]:
    """The "name = number" lines of a log."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise TableError(f"{where}: unreadable figure line {line.strip()!r}") from None
        if not math.isfinite(v):
            raise TableError(f"{where}: figure {m.group(1)} is {v}")
        out[m.group(1)] = v
    return out


# ngspice failures
NGSPICE_FAILED = re.compile(r"^\s*(error|fatal|doAnalyses:|.*simulation\(s\) aborted|.*timestep too small)",
                            re.I)
# signoff's no-value lines
SIGNOFF_FAILED = re.compile(r"(not measured|exited with|gave no value)")


def read_run(out: pathlib.Path, name: str, benches: tuple[str, ...]) -> dict[str, dict[str, float]]:
    """{bench: {figure: value}} of one run."""
    rc = out / "logs" / f"{name}.rc"
    if not rc.is_file():
        raise TableError(f"{name}: not run (no {rc})")
    log = out / "logs" / f"{name}.log"
    if not log.is_file():
        raise TableError(f"{name}: no output of signoff sim ({log})")
    bad = [ln.strip() for ln in log.read_text().splitlines() if SIGNOFF_FAILED.search(ln)]
    if bad:
        raise TableError(f"{name}: {bad[0]}")
    figs = {}
    for b in benches:
        d = out / name / "spec" / b / name
        if not (d / "run.log").is_file():
            raise TableError(f"{name}: no run of {b} ({d})")
        text = (d / "run.log").read_text()
        err = [ln.strip() for ln in text.splitlines() if NGSPICE_FAILED.match(ln)]
        if err:
            raise TableError(f"{name}: {b}: ngspice: {err[0]}")
        if (d / "post.log.cmd").is_file():
            if not (d / "post.log").is_file():
                raise TableError(f"{name}: {b}: no post.log")
            post = (d / "post.log").read_text()
            if "cannot measure" in post:
                raise TableError(f"{name}: {b}: " + next(ln for ln in post.splitlines()
                                                         if "cannot measure" in ln))
            text += "\n" + post
        figs[b] = parse_figures(text, f"{name}/{b}")
        if not figs[b]:
            raise TableError(f"{name}: {b} printed no figure")
    return figs


def needed(rws: list[dict], bench: str) -> set[str]:
    """Figures of a bench that the table needs."""
    out = {r["figure"].split(".", 1)[1] for r in rws if r["figure"].split(".", 1)[0] == bench}
    if bench in ("ac_se", "ac_diff"):
        out |= set(CURRENTS)
    return out


# judging
def margin(row: dict, value: float) -> float:
    """Distance from the limit, positive when met."""
    m = math.inf
    if "min" in row:
        m = min(m, value - row["min"])
    if "max" in row:
        m = min(m, row["max"] - value)
    return m


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return " and ".join(parts)


def binding(row: dict) -> bool:
    """Whether a row holds at every corner."""
    return not row.get("stretch") and "corners" not in row


def applies(row: dict, corner: dict, locked: dict) -> bool:
    """Whether a row is judged at a corner."""
    if "corners" not in row:
        return True
    key = lambda c: (c["process"], c["vdd"], c["temp"])  # noqa: E731
    return any(key(locked[n]) == key(corner) for n in row["corners"] if n in locked)


def mismatch_pct(i1: float, i2: float) -> float:
    """(I1 - I2) over their mean, in %."""
    mean = (i1 + i2) / 2.0
    if mean == 0:
        raise TableError("mismatch of two zero currents")
    return 100.0 * (i1 - i2) / mean


def worst(figs: dict[str, dict], rws: list[dict], names: list[str]) -> dict[str, tuple[str, float]]:
    """For each of WORST_ROWS: (the crossing with the least margin, that margin)."""
    out = {}
    for rname in WORST_ROWS:
        row = next((r for r in rws if r["name"] == rname), None)
        if row is None:
            raise TableError(f"no row {rname} among the limits")
        bench, fig = row["figure"].split(".", 1)
        best = None
        for n in names:
            if bench not in figs.get(n, {}) or fig not in figs[n][bench]:
                raise TableError(f"{n}: no {row['figure']}, so no worst crossing on {rname}")
            mg = margin(row, figs[n][bench][fig])
            if best is None or mg < best[1]:
                best = (n, mg)
        out[rname] = best
    return out


# the table
def describe(c: dict, dcr0: float) -> str:
    s = f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} C"
    pas = [f"{k} {c[k]}" for k in ("res", "cap", "hbt") if k in c]
    s += ", " + (", ".join(pas) if pas else "passives typical")
    p = c.get("params", {})
    s += f", IBIAS {p.get('ibias', float('nan')) * 1e6:g} uA, DCR {p.get('dcr', dcr0):g} ohm"
    return s


def fmt(v: float) -> str:
    return f"{v:.4g}"


def config_cells(config: pathlib.Path) -> dict[str, str | None]:
    """{cell: its layout or None} of the configuration and its includes."""
    out, todo, seen = {}, [pathlib.Path(config)], set()
    while todo:
        path = todo.pop()
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        data = read_toml(path)
        inc = data.get("include", [])
        todo += [ROOT / i for i in ([inc] if isinstance(inc, str) else inc)]
        for c in data.get("cell", []):
            out[c["name"]] = c.get("layout")
    if not out:
        raise TableError(f"{config}: no cell in it or what it includes")
    return out


def netlist_words(cl: dict[str, str | None]) -> str:
    drawn = sorted(n for n, lay in cl.items() if lay)
    if not drawn:
        return "on the schematic of every block"
    rest = sorted(n for n, lay in cl.items() if not lay)
    return ("on " + ", ".join(f"{n} as its extracted layout ({cl[n]})" for n in drawn)
            + (" and every other block (" + ", ".join(rest) + ") as its schematic" if rest else ""))


def digest(out: pathlib.Path, names: list[str], cl: dict[str, str | None]) -> str:
    """Digest of the simulated circuit, the same in every run."""
    seen = set()
    for n in names:
        for c, lay in cl.items():
            want = out / n / "netlists" / (f"{c}.spice" if lay else f"{c}.schematic.spice")
            if not want.is_file():
                raise TableError(f"{n}: no {want.name} in its netlists: the run did not simulate "
                                 f"{c} as {'its layout' if lay else 'its schematic'}")
        for d in sorted((out / n / "spec").glob(f"*/{n}")):
            cells = d / "cells.spice"
            run = d / "run.sp"
            if not cells.is_file() or not run.is_file():
                raise TableError(f"{d}: no cells.spice or run.sp")
            top = re.search(r"^\.subckt zapduo .*?^\.ends", run.read_text(), re.M | re.S | re.I)
            if not top:
                raise TableError(f"{run}: no zapduo subcircuit")
            # signoff's header comments left out
            text = "\n".join(ln for ln in (cells.read_text() + "\n" + top.group(0)).splitlines()
                              if not ln.lstrip().startswith("*"))
            seen.add(hashlib.sha256(text.encode()).hexdigest()[:12])
    if len(seen) != 1:
        raise TableError(f"the runs simulated {len(seen)} different circuits ({', '.join(sorted(seen))}): "
                         "the netlist changed during the runs; run again")
    return seen.pop()


def write(doc: pathlib.Path, out: pathlib.Path = OUT, config: pathlib.Path = CONFIG,
          limits: pathlib.Path = LIMITS, project: pathlib.Path = PROJECT,
          board: pathlib.Path = BOARD) -> list[str]:
    """Write the table; returns the failures."""
    crossings, refs, locked = corners(config, limits)
    rws = rows(limits, project)
    dcr0 = default_dcr(board)
    names = [c["name"] for c in crossings]
    allc = {c["name"]: c for c in crossings + refs}
    failures, figs = [], {}
    for n in allc:
        try:
            figs[n] = read_run(out, n, SHORT)
        except TableError as exc:
            failures.append(str(exc))
            continue
        for b in SHORT:
            miss = sorted(needed(rws, b) - set(figs[n][b]))
            if miss:
                failures.append(f"{n}: {b} printed no {', '.join(miss)}")
    try:
        wst = worst(figs, rws, names)
    except TableError as exc:
        failures.append(str(exc))
        wst = {}
    long_names = sorted({n for n, _ in wst.values()}, key=names.index)
    for n in long_names:
        try:
            got = read_run(out, n, LONG)
            figs[n].update(got)
            for b in LONG:
                miss = sorted(needed(rws, b) - set(got[b]))
                if miss:
                    failures.append(f"{n}: {b} printed no {', '.join(miss)}")
        except TableError as exc:
            failures.append(str(exc))
    cl = config_cells(config)
    what = netlist_words(cl)
    try:
        dig = digest(out, [n for n in allc if n in figs], cl)
    except TableError as exc:
        failures.append(str(exc))
        dig = "unknown"
    logs = [out / n / "spec" / b / n / "run.log" for n in figs for b in figs[n]]
    stamp = max((p.stat().st_mtime for p in logs if p.is_file()), default=None)
    when = (datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
            if stamp else "no run")
    dig_text = (f"circuit digest {dig} (the same in every run)" if dig != "unknown"
                else "circuit digest unknown (see the failures)")

    L = []
    L.append("<!-- generated by crossings/table.py (make crossings); do not edit -->")
    L.append("# zapduo crossings")
    L.append("")
    L.append(f"Generated by crossings/table.py from the runs of `make crossings` of {when}, {what} "
             f"(as the configuration names them), {dig_text}: one "
             f"`signoff sim {_rel(config)} BENCH... --corner NAME -j 1 --out "
             f"{_rel(out)}/NAME` a crossing, with the shortest benches "
             f"({', '.join(SHORT)}) at every crossing and at the locked corners "
             f"{' and '.join(REFERENCES)} for reference, and {' and '.join(LONG)} at the crossings "
             f"with the least margin on NF and on Sdd11. Limits are read from {_rel(limits)} (the "
             f"specification) and {_rel(project)} (the project's rows). Not a sign-off: the "
             "crossings are not locked corners, and CI does not run them.")
    L.append("")
    L.append("## Crossings")
    L.append("")
    L.append("| name | corner |")
    L.append("|---|---|")
    for n, c in allc.items():
        tag = " (locked corner, for reference)" if n in REFERENCES else ""
        L.append(f"| {n} | {describe(c, dcr0)}{tag} |")
    L.append("")

    # misses
    L.append("## Misses")
    L.append("")
    binding_miss, other_miss = [], []
    for n in allc:
        for r in rws:
            b, f = r["figure"].split(".", 1)
            if n in figs and b in figs[n] and f in figs[n][b] and applies(r, allc[n], locked):
                v = figs[n][b][f]
                if margin(r, v) < 0:
                    line = f"| {n} | {r['name']} | {r['figure']} | {fmt(v)} | {limit_text(r)} |"
                    if binding(r):
                        binding_miss.append(line)
                    else:
                        other_miss.append(line + _scope(r))
    if binding_miss:
        L.append("Rows that hold at every corner, missed:")
        L.append("")
        L.append("| crossing | row | figure | value | limit |")
        L.append("|---|---|---|---|---|")
        L.extend(binding_miss)
    else:
        L.append("No row that holds at every corner is missed at any crossing that ran.")
    L.append("")
    if other_miss:
        L.append("Stretch rows, and rows that the specification sets at named corners only (judged "
                 "here at those corners' process, supply and temperature), missed (shown, not "
                 "binding at a crossing):")
        L.append("")
        L.append("| crossing | row | figure | value | limit | row's scope |")
        L.append("|---|---|---|---|---|---|")
        L.extend(other_miss)
        L.append("")
    if failures:
        L.append("Runs and figures that failed (a failure is not a pass):")
        L.append("")
        L.extend(f"- {f}" for f in failures)
        L.append("")

    # worst
    L.append("## Worst crossings")
    L.append("")
    for rname, (n, mg) in wst.items():
        r = next(r for r in rws if r["name"] == rname)
        L.append(f"- least margin on {rname} ({r['figure']}, {limit_text(r)}): {n}, "
                 f"{fmt(mg)}{(' ' + r['unit']) if r.get('unit') else ''}")
    if wst:
        L.append(f"- {' and '.join(LONG)} ran at: {', '.join(long_names)}")
    L.append("")

    # currents at each dcr
    L.append("## M1 and M2 currents at each choke DCR")
    L.append("")
    L.append("Mismatch = (I(M1) - I(M2)) over their mean.")
    L.append("")
    L.append("| corner | DCR (ohm) | SE id_m1_ma | SE id_m2_ma | SE mismatch % | DIFF id_m1_ma | "
             "DIFF id_m2_ma | DIFF mismatch % |")
    L.append("|---|---|---|---|---|---|---|---|")
    dc_rows = []
    for n, c in allc.items():
        p = c.get("params", {})
        if "ibias" in p and p["ibias"] != 100e-6:
            continue
        if "dcr" not in p and n not in REFERENCES:
            continue
        dc_rows.append((n, p.get("dcr", dcr0)))
    def order(item: tuple[str, float]) -> tuple:
        c = allc[item[0]]
        return c["process"], c["vdd"], c["temp"], item[1]

    for n, dcr in sorted(dc_rows, key=order):
        cells = [n, f"{dcr:g}"]
        for b in ("ac_se", "ac_diff"):
            try:
                i1, i2 = (figs[n][b][k] for k in CURRENTS)
                cells += [fmt(i1), fmt(i2), f"{mismatch_pct(i1, i2):+.2f}"]
            except (KeyError, TableError):
                cells += ["no figure"] * 3
        L.append("| " + " | ".join(cells) + " |")
    L.append("")

    # every figure
    L.append("## Every figure")
    L.append("")
    L.append("A missed limit is in bold with the row's name; a row in brackets is a stretch row or "
             "one that the specification sets at named corners only, judged only at their process, "
             "supply and temperature.")
    L.append("")
    for b in SHORT + LONG:
        ran = [n for n in allc if n in figs and b in figs[n]]
        if not ran:
            continue
        names_b = []
        for n in ran:
            names_b += [f for f in figs[n][b] if f not in names_b]
        L.append(f"### {b}")
        L.append("")
        head = []
        for f in names_b:
            rs = [r for r in rws if r["figure"] == f"{b}.{f}"]
            lim = "; ".join((r["name"] if binding(r) else f"({r['name']})") + " " + limit_text(r)
                            for r in rs)
            head.append(f + (f" ({lim})" if lim else ""))
        L.append("| crossing | " + " | ".join(head) + " |")
        L.append("|---" * (len(head) + 1) + "|")
        for n in ran:
            cells = [n]
            for f in names_b:
                if f not in figs[n][b]:
                    cells.append("no figure")
                    continue
                v = figs[n][b][f]
                missed = [r for r in rws if r["figure"] == f"{b}.{f}" and applies(r, allc[n], locked)
                          and margin(r, v) < 0]
                if missed:
                    tags = ", ".join(r["name"] if binding(r) else f"({r['name']})" for r in missed)
                    cells.append(f"**{fmt(v)}** missed {tags}")
                else:
                    cells.append(fmt(v))
            L.append("| " + " | ".join(cells) + " |")
        L.append("")
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(L) + "\n")
    return failures


def _rel(path: pathlib.Path) -> str:
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _scope(r: dict) -> str:
    """Scope cell of a non-binding miss."""
    where = f"{', '.join(r['corners'])} only" if "corners" in r else "every corner"
    return f" {'stretch, ' if r.get('stretch') else ''}{where} |"


def runs(names_benches: list[tuple[str, tuple[str, ...]]]) -> str:
    return "\n".join(f"{n} {' '.join(b)}" for n, b in names_benches)


def main(argv: list[str]) -> int:
    if len(argv) < 2 or argv[1] not in ("runs", "worst", "write"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[1] == "runs":
            crossings, refs, _ = corners(CONFIG, LIMITS)
            print(runs([(c["name"], SHORT) for c in crossings + refs]))
            return 0
        if argv[1] == "worst":
            crossings, _, _ = corners(CONFIG, LIMITS)
            rws = rows(LIMITS, PROJECT)
            names = [c["name"] for c in crossings]
            figs = {n: read_run(OUT, n, SHORT) for n in names}
            wst = worst(figs, rws, names)
            long_names = sorted({n for n, _ in wst.values()}, key=names.index)
            print(runs([(n, SHORT + LONG) for n in long_names]))
            return 0
        doc = pathlib.Path(argv[2]) if len(argv) > 2 else DOC
        failures = write(doc)
    except TableError as exc:
        print(f"table.py {argv[1]}: {exc}", file=sys.stderr)
        return 1
    print(f"table.py: wrote {doc}")
    for f in failures:
        print(f"table.py: failed: {f}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
