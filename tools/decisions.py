"""Compare the loop's decisions between two runs of one conversion deck (solver check).

Each run writes decisions.txt (benches/decision_record.inc): per cycle, the adder's frozen
differential output s in mV just before the comparator is clocked, and the decision then
latched. Two things are counted:
- in each run, the decisions that disagree with the sign of their own s by more than the band
  (a decision set by the solver, not by the circuit: a correct comparator decides any input
  outside a few mV by its sign);
- between the runs, the first cycle where the decisions differ, and whether either run's s there
  lies outside the band (two runs that follow each other decide the same way until a decision
  falls inside the band, where either way is right; after that their states differ and later
  decisions are not compared).
Usage: python3 tools/decisions.py REFERENCE CHECK [--band MV]
"""
import argparse
import sys


class RecordError(ValueError):
    pass


def read(path):
    """[(cycle, s_mv, bit)] from a decisions.txt; any malformed line is an error."""
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 4:
                raise RecordError(f"{path}:{n}: expected 4 columns, found {len(parts)}")
            try:
                c1, s, c2, b = (float(p) for p in parts)
            except ValueError as e:
                raise RecordError(f"{path}:{n}: {e}") from None
            if c1 != c2 or c1 != int(c1) or b not in (0.0, 1.0) or s != s:
                raise RecordError(f"{path}:{n}: not a cycle, s, cycle, bit line: {line.strip()}")
            rows.append((int(c1), s, int(b)))
    if not rows:
        raise RecordError(f"{path}: no decisions")
    cycles = [r[0] for r in rows]
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise RecordError(f"{path}: cycles are not consecutive")
    return rows


def against_sign(rows, band_mv):
    """Cycles whose decision disagrees with the sign of s, |s| above the band."""
    return [c for c, s, b in rows if abs(s) > band_mv and b != (1 if s > 0 else 0)]


def first_difference(ref, chk):
    """(cycle, s_ref, s_chk) of the first cycle both runs hold where the decisions differ, or None."""
    other = {c: (s, b) for c, s, b in chk}
    for c, s, b in ref:
        if c in other and other[c][1] != b:
            return c, s, other[c][0]
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("reference")
    ap.add_argument("check")
    ap.add_argument("--band", type=float, default=2.0, help="mV (default 2)")
    a = ap.parse_args(argv)
    try:
        ref, chk = read(a.reference), read(a.check)
    except (OSError, RecordError) as e:
        print(f"decisions: {e}", file=sys.stderr)
        return 2
    if {c for c, _, _ in ref}.isdisjoint(c for c, _, _ in chk):
        print("decisions: the two records share no cycle", file=sys.stderr)
        return 2
    for name, rows in (("reference", ref), ("check", chk)):
        bad = against_sign(rows, a.band)
        print(f"{name}: {len(rows)} decisions, {len(bad)} against the sign of s outside "
              f"+/-{a.band:g} mV" + (f" (cycles {bad[:10]})" if bad else ""))
    d = first_difference(ref, chk)
    if d is None:
        print("the decisions agree in every cycle both records hold")
    else:
        c, sr, sc = d
        out = abs(sr) > a.band or abs(sc) > a.band
        print(f"first different decision: cycle {c}, s = {sr:.3f} mV (reference), "
              f"{sc:.3f} mV (check): {'outside' if out else 'inside'} the band")
    return 0


if __name__ == "__main__":
    sys.exit(main())
