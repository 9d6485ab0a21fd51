"""Write the datasheet's electrical table, as markdown on stdout, from one signoff run.

Reads, from the run folder given (its spec/ subfolder, or the folder itself):
- values.csv (row, where, value, unit, netlist): every figure of every row;
- table.md: signoff's table of the rows, in the order of the configuration's rows, from which
  this script takes each row's worst figure, where it fell and its status, as signoff gave them;
- report.json, when it is there: which missed rows are on the open items (signoff/pending);
and the rows' limits from the configuration (signoff/metermodulator.toml and the locked file it
includes, signoff/metermodulator.limits.toml; --config for another). It judges nothing itself:
the least, tt and greatest values are read from values.csv, the worst figure's corner and the
status from table.md.

One line a row: the row's name, what it is (the configuration's 'about', its view prefix left to
the view column, cut to about 100 characters), its limit, the least value, the value at tt and
the greatest over the corners run (tt, ss_cold, ss_hot, ff_cold, ff_hot, or the row's own), the
corner of the worst figure, met or missed, the view, and the run named by --run. Mismatch-sample
rows say so, with their statistic. Stretch rows (shown, gating nothing) stand in a second table.
The first line of the output says that it is generated, by what and from which run folder.

Usage:
    datasheet_table.py RUN_FOLDER --run "CI run of ed68650" [--config signoff/metermodulator.toml]
"""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ABOUT_MAX = 100

LOOP = "loop: drawn cells extracted, the rest schematic"
# The view of each bench's figures. The drawn cells are those that signoff/metermodulator.toml
# lists with a layout (ota1, bootsw, int1sw and int1, which holds the other three): every bench
# simulates them extracted. Which cells a bench places is in its deck's opening comment
# (benches/BENCH.sp); the names follow the README's results table (extracted, loop, schematic,
# model).
VIEWS = {
    "conv": LOOP,                     # benches/modulator_rig.inc: the whole modulator
    "conv_tt": LOOP,
    "int1_step": LOOP,
    "offset_t": LOOP,
    "model": "model (block runs: drawn cells extracted, the rest schematic)",   # model/blocks.py
    "ota1_dc": "extracted ota1 (bias cell schematic)",
    "int1_loop": "extracted int1 (load: int2, adder, comp schematic)",          # int1_phase2.inc
    "ota1_boost": "extracted int1 (load: int2, adder, comp schematic)",
    "int1_noise": "extracted int1 (.noise of the held phase)",
    "az_loop": "extracted int1",
    "sw_ron": "extracted bootsw",
    "int2_loop": "schematic (int2, adder, comp), bootsw extracted",              # adder_load.inc
    "comp_t": "schematic (clkgen, adder, comp), bootsw extracted",               # addnet
    "adder_t": "schematic (clkgen, adder, comp), bootsw extracted",
    "ota2_dc": "schematic ota2",
    "bootdrv_t": "schematic bootdrv, bootpass",
    "clkgen_t": "schematic clkgen",
    "sinc3_tb": "logic: RTL in Icarus",
    "sinc3_flow": "logic: routed block (OpenROAD, sky130hd)",
}
# figures that a deck's post prints (model/agree.py): the model against the bench's own run
VIEWS_BY_FIGURE = {
    "conv.model_diff": "loop against model (conv's agreement post)",
    "conv_tt.model_diff": "loop against model (conv_tt's agreement post)",
}


def fail(msg):
    print(f"datasheet_table: {msg}", file=sys.stderr)
    raise SystemExit(1)


def spec_file(folder, name):
    for f in (Path(folder) / "spec" / name, Path(folder) / name):
        if f.is_file():
            return f
    return None


# benches that run once, with no corner (the configuration's no_corners), by name
ONCE = set()


def config_rows(config):
    """The rows of the configuration and the file it includes, included first (signoff's order);
    notes in ONCE the benches that run with no corner."""
    config = Path(config)
    try:
        top = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        fail(f"{config}: {e}")
    rows = []
    if "include" in top:
        inc = (ROOT / top["include"]) if not Path(top["include"]).is_absolute() else Path(top["include"])
        try:
            rows += tomllib.loads(inc.read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as e:
            fail(f"{inc}: {e}")
    rows += top.get("spec", [])
    ONCE.update(b["name"] for b in top.get("bench", []) if b.get("no_corners"))
    for r in rows:
        for k in ("name", "figure", "about"):
            if k not in r:
                fail(f"{config}: a row without {k}: {r}")
    return rows


def read_values(path):
    """{row: [(where, value, unit)]} in the file's order."""
    out = {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        need = {"row", "where", "value", "unit"}
        if not rd.fieldnames or not need <= set(rd.fieldnames):
            fail(f"{path}: columns {rd.fieldnames}, not row, where, value, unit, netlist")
        for line in rd:
            try:
                v = float(line["value"])
            except (TypeError, ValueError):
                fail(f"{path}: row {line['row']} at {line['where']}: value {line['value']!r}")
            out.setdefault(line["row"], []).append((line["where"].strip(), v, line["unit"]))
            LABELS[line.get("netlist") or ""] = LABELS.get(line.get("netlist") or "", 0) + 1
    return out


# signoff's own label of each figure's netlist (values.csv's netlist column), counted
LABELS = {}


def split_cells(line):
    """The cells of one markdown table line ('\\|' inside a cell kept as '|')."""
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [c.strip().replace("\\|", "|") for c in cells]


def read_table(path, rows):
    """{row name: {'worst', 'where', 'status'}} from signoff's table.md, its lines matched to the
    configuration's rows in order, each by its 'about' text."""
    lines = [l for l in Path(path).read_text().splitlines() if l.startswith("|")]
    if len(lines) < 2:
        fail(f"{path}: no table")
    head = split_cells(lines[0])
    need = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if head != need:
        fail(f"{path}: columns {head}, not {need}")
    body = [dict(zip(head, split_cells(l))) for l in lines[2:]]
    if len(body) != len(rows):
        fail(f"{path}: {len(body)} rows, the configuration {len(rows)}: not this configuration's "
             "run (--config)")
    out = {}
    for cells, r in zip(body, rows):
        if cells["Row"] != r["about"]:
            fail(f"{path}: the line {cells['Row'][:60]!r} stands where the configuration has row "
                 f"{r['name']} ({r['about'][:60]!r}): not this configuration's run (--config)")
        out[r["name"]] = {"worst": cells["Worst"], "where": cells["Where"],
                          "status": cells["Status"]}
    return out


def read_open_items(folder):
    """{row: 'open item' or 'may stand'} from report.json beside the files, if there is one."""
    for f in (Path(folder) / "report.json", Path(folder) / "spec" / "report.json"):
        if f.is_file():
            try:
                items = json.loads(f.read_text())["checks"]["spec"]["items"]
            except (ValueError, KeyError, TypeError) as e:
                fail(f"{f}: {e}")
            return {i["name"]: ("may stand" if i.get("may_stand") else "open item")
                    for i in items if i.get("pending")}
    return {}


def fmt(v):
    return f"{v:.5g}"


def limit_text(r):
    lo, hi, unit = r.get("min"), r.get("max"), r.get("unit", "")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)} {unit}"
    if lo is not None:
        return f"at least {fmt(lo)} {unit}"
    if hi is not None:
        return f"at most {fmt(hi)} {unit}"
    return "none"


def what_text(r):
    """The row's 'about', its view prefix (up to the first ': ') dropped, except an estimate's
    mark, cut at a word to about ABOUT_MAX characters; and what runs the row covers."""
    about = r["about"]
    head, sep, rest = about.partition(": ")
    if sep and len(head) <= 45:
        about = ("estimate: " if "estimate" in head else "") + rest
    if len(about) > ABOUT_MAX:
        cut = about[:ABOUT_MAX].rsplit(" ", 1)[0].rstrip(",;")
        about = cut + " ..."
    return about


def sample_note(r, values):
    """What the values are: mismatch samples and their statistic, or the corners run."""
    where = [w for w, _, _ in values]
    n = r.get("samples")
    if n:
        at = sorted({w.split(",")[0].split(" sample")[0] for w in where} or set(r.get("corners", [])),
                    key=lambda c: CORNERS.index(c) if c in CORNERS else 99)
        at = " and ".join(at) if at else "the row's corners"
        stat = r.get("statistic")
        if stat:
            return f"{stat} of {n} mismatch samples at {at}"
        return f"{n} mismatch samples at {at}, each judged"
    if r["figure"].split(".", 1)[0] in ONCE:
        return "one run, no corner applies"
    if r.get("corners") and set(r["corners"]) != set(CORNERS):
        return "at " + ", ".join(r["corners"]) + " only"
    return ""


def tt_text(values):
    at_tt = [v for w, v, _ in values if w == "tt" or w.startswith("tt ") or w.startswith("tt,")]
    if not at_tt:
        return "not run"
    if min(at_tt) == max(at_tt):
        return fmt(at_tt[0])
    if len(at_tt) > 2:
        return f"{fmt(min(at_tt))} to {fmt(max(at_tt))}"
    return " / ".join(fmt(v) for v in sorted(at_tt))


def status_text(name, r, status, open_items):
    s = status.lower()
    if s.startswith("not measured"):
        word = "not measured"
    elif s.startswith("met"):
        word = "met"
    elif s.startswith("missed"):
        word = "missed"
    elif s.startswith("measured"):
        word = "shown (no limit)"
    else:
        fail(f"row {name}: status {status!r} not understood")
    if name in open_items and word in ("missed", "not measured"):
        word += " (out of reach)" if r.get("out_of_reach") else f" ({open_items[name]})"
    return word


def view_of(r):
    fig = r["figure"]
    bench = fig.split(".", 1)[0]
    if fig in VIEWS_BY_FIGURE:
        return VIEWS_BY_FIGURE[fig]
    if bench not in VIEWS:
        fail(f"row {r['name']}: no view known for bench {bench}: add it to VIEWS in "
             "tools/datasheet_table.py")
    return VIEWS[bench]


def cell(text):
    return str(text).replace("|", "\\|")


COLUMNS = ["row", "what it is", "limit", "least", "tt", "greatest", "worst at", "status", "view",
           "run"]


def table_lines(rows, values, table, open_items, run):
    out = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for r in rows:
        name = r["name"]
        vals = values.get(name, [])
        what = what_text(r)
        note = sample_note(r, vals)
        if note and not ("mismatch sample" in what and "mismatch" in note):
            what += f" ({note})"
        unit = r.get("unit", "")
        if vals:
            nums = [v for _, v, _ in vals]
            least, greatest = f"{fmt(min(nums))} {unit}", f"{fmt(max(nums))} {unit}"
            tt = tt_text(vals)
            tt = tt if tt == "not run" else f"{tt} {unit}"
            where = table[name]["where"] or "-"
        else:
            least = tt = greatest = "not measured"
            where = "-"
        line = [name, what, limit_text(r), least, tt, greatest, where,
                status_text(name, r, table[name]["status"], open_items), view_of(r), run]
        out.append("| " + " | ".join(cell(c) for c in line) + " |")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", help="signoff run folder (holding spec/values.csv and spec/table.md)")
    ap.add_argument("--run", required=True, help='the run, as the table names it, e.g. '
                                                 '"CI run of ed68650"')
    ap.add_argument("--config", default=str(ROOT / "signoff" / "metermodulator.toml"))
    a = ap.parse_args(argv)
    vpath, tpath = spec_file(a.folder, "values.csv"), spec_file(a.folder, "table.md")
    if not vpath or not tpath:
        fail(f"{a.folder}: no values.csv or no table.md (in it or in its spec/)")
    rows = config_rows(a.config)
    values = read_values(vpath)
    unknown = sorted(set(values) - {r["name"] for r in rows})
    if unknown:
        fail(f"{vpath}: rows that the configuration does not hold: {', '.join(unknown)}")
    table = read_table(tpath, rows)
    open_items = read_open_items(a.folder)

    binding = [r for r in rows if not r.get("stretch")]
    stretch = [r for r in rows if r.get("stretch")]
    cfg = Path(a.config).resolve()
    cfg = cfg.relative_to(ROOT) if cfg.is_relative_to(ROOT) else cfg
    print(f"_Generated by tools/datasheet_table.py from the run folder {a.folder} ({a.run}), "
          f"limits from {cfg}; rerun the tool rather than edit it._")
    print()
    print(f"Rows held to their limits ({a.run}):")
    print()
    print("\n".join(table_lines(binding, values, table, open_items, a.run)))
    print()
    print(f"Stretch rows, shown and gating nothing ({a.run}):")
    print()
    print("\n".join(table_lines(stretch, values, table, open_items, a.run)))
    print()
    print("Least, tt and greatest: over the corners and samples the row runs at (values.csv); "
          "worst at and status: signoff's table.md. View: the cells each bench simulates "
          "(the drawn cells ota1, bootsw, int1sw and int1 always from their extracted netlists); "
          "signoff's own label in values.csv's netlist column: "
          + ", ".join(f"{k or 'none'} ({n} figures)" for k, n in sorted(LABELS.items())) + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main())
