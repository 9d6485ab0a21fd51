"""Prints a parameter record as the benches' figures: `name = number` for each scalar, and the
block run behind it on a line of its own (no '=' on it, so it is no figure)."""


def print_params(p):
    for name, value in p.items():
        if isinstance(value, (list, tuple)):
            continue
        print(f"{name} = {value:.6g}")
    if p.gain1:
        lo = min(p.gain1)
        print(f"gain1_min = {lo:.6g}")
        print(f"gain1_points = {len(p.gain1)}")
    for name in sorted(p.source):
        print(f"# {name}: {p.source[name]}")
