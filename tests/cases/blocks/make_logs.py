"""Writes small block-run logs with known answers for tests/test_blocks.py, which calls
write(folder) into a temporary folder of each test run (nothing is committed but this script):
ota1_dc.log, ota2_dc.log, int1_tran.log, int2_tran.log, comp_off.log and int1_noise.log, each
holding the lines that model/blocks.py reads, in ngspice's print format:
- ota1_dc: `level V gain_db G` every 50 mV from 0.2 to 1.6 V, G = 100 - 200 (V - 0.9)^2 dB, the
  levels 1.5 and 1.6 V printed twice (as benches/ota1_dc.sp prints VDD - 0.3 and VDD - 0.2 V);
- ota2_dc: 76 dB at 0.90 V;
- int1_tran: y1_0 ... y1_15 from y[n] = y[n-1] + 0.9995 x[n] - 2e-4 y[n-1] + 3e-6,
  x[n] = c1 u[n] (c1 = 1/4; the input pattern and unit of model/blocks.py);
- int2_tran: y2_0 ... y2_14 from the same equation with step 0.999, loss 1e-3, constant -2e-6,
  x[n] = c2 y1[n] (c2 = 1/5), x[0] = 0;
- comp_off: the ramp of model/blocks.py's comp_levels() with the threshold at +0.5 mV, d at 1.8 V
  above it and 0 V below, vmid_v 0.9;
- int1_noise: gx 3, x_noise_uv 100, cb_hold_v 1.41.
"""
from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from model import blocks as B  # noqa: E402

HEAD = "* written by tests/cases/blocks/make_logs.py (known answers for tests/test_blocks.py)\n"


def steps(x, g, leak, k):
    y = [0.0]
    for n in range(1, len(x)):
        y.append(y[-1] + g * x[n] - leak * y[-1] + k)
    return y


def write(folder):
    folder = Path(folder)
    lines = []
    for i in range(29):
        v = 0.2 + 0.05 * i
        lines.append(f"level {v:.2f} gain_db {100 - 200 * (v - 0.9) ** 2:.6f}")
    for v in (1.6, 1.5):
        lines.append(f"level {v:.2f} gain_db {100 - 200 * (v - 0.9) ** 2:.6f}")
    lines.append("gain_min_db = 2.000000e+00")
    (folder / "ota1_dc.log").write_text(HEAD + "\n".join(lines) + "\n")

    lines = [f"level {v:.2f} gain_db {76 - 50 * (v - 0.9) ** 2:.6f}" for v in (0.6, 0.75, 0.9, 1.05, 1.2)]
    (folder / "ota2_dc.log").write_text(HEAD + "\n".join(lines) + "\n")

    x1 = [0.25 * B.INT1_U * k for k in B.INT1_PATTERN]
    y1 = steps(x1, 0.9995, 2e-4, 3e-6)
    (folder / "int1_tran.log").write_text(
        HEAD + "".join(f"y1_{n} = {v:.12e}\n" for n, v in enumerate(y1)))

    x2 = [0.0] + [0.2 * B.INT2_Y * k for k in B.INT2_PATTERN]
    y2 = steps(x2, 0.999, 1e-3, -2e-6)
    (folder / "int2_tran.log").write_text(
        HEAD + "".join(f"y2_{n} = {v:.12e}\n" for n, v in enumerate(y2)))

    us = B.comp_levels()
    lines = []
    for k in range(3, len(us) + 1):
        vs = us[k - 1]
        lines.append(f"vs_{k} = {vs:.9e}")
        lines.append(f"d_{k} = {1.8 if vs > 0.5e-3 else 0.0:.6e}")
    lines.append("vmid_v = 9.000000e-01")
    (folder / "comp_off.log").write_text(HEAD + "\n".join(lines) + "\n")

    (folder / "int1_noise.log").write_text(
        HEAD + "gx = 3.000000e+00\nx_noise_uv = 1.000000e+02\ncb_hold_v = 1.410000e+00\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else ".")
