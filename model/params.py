"""The loop model's parameters: one record per corner, each field with the block run that sets it.

Units: volts (differential where a field says so), farads, kelvin. Every field has the value of the
ideal loop of the architecture (Loop) as its default, so that LoopParams() is the ideal modulator;
model/blocks.py fills a record from block runs at a corner, and model/loop.py reads it.

Signal convention (the block interfaces, Levels): y1 = y1p - y1n and y2 = y2p - y2n are
differential volts; the input u = vinp - vinn; full scale is +/-vref = +/-0.8 V; the decision D is
+1 for bs = 1 and -1 for bs = 0.
"""
from dataclasses import dataclass, field, fields


@dataclass
class LoopParams:
    # integrator coefficients, p and n halves (int1sw's Cs1/Ci1 and int2sw's Cs2/Ci2, from the
    # capacitors in the netlist; each half its own seeded draw of the kit's MIM mismatch)
    c1p: float = 0.25
    c1n: float = 0.25
    c2p: float = 0.2
    c2n: float = 0.2
    # the adder: y2's weight over y1's at the comparator (Ca2/Ca1 from the netlist, y2 crossed)
    a_ratio: float = 2.5
    # the DAC level, differential (vrefp - vrefn), and the common mode the halves swing about
    vref: float = 0.8
    vcm: float = 0.9
    # ota1's DC gain against its output level (V/V), a table from a DC sweep at the corner:
    # gain1_v (output level of one half, volts, rising) and gain1 (V/V at that level). An empty
    # table is an infinite gain.
    gain1_v: list = field(default_factory=list)
    gain1: list = field(default_factory=list)
    # ota2's DC gain (V/V), about vcm; 0 means infinite
    gain2: float = 0.0
    # share of each integrating step still to come at the end of phase 2 (INT1), from an int1 step
    settle1: float = 0.0
    # each integrator's loss of its held output per cycle (a share), from a block run (R19)
    leak1: float = 0.0
    leak2: float = 0.0
    # the comparator's input-referred offset at the adder's output s (V, differential), and the
    # adder's gain from y1 to s (a1 = Ca1/sum C), which refers it to the loop
    comp_offset: float = 0.0
    a1: float = 0.1 / 0.36
    # noise, as variances of one sample (V^2, differential), added each cycle:
    # - var_in1: at INT1's input (kT/C of Cs1 in both phases, both halves: 4 kT/Cs1)
    # - var_ota1: ota1's sampled noise referred to the input (.noise of the held phase: an estimate)
    # - var_in2: at INT2's input (4 kT/Cs2)
    # - var_s: at the comparator's input (kT/C of the adder's capacitors)
    var_in1: float = 0.0
    var_ota1: float = 0.0
    var_in2: float = 0.0
    var_s: float = 0.0
    # the run behind each measured field, printed beside it: {field name: "bench, what"}
    source: dict = field(default_factory=dict)

    def items(self):
        """(name, value) for every numeric field, in declaration order (tables as their length)."""
        out = []
        for f in fields(self):
            if f.name == "source":
                continue
            v = getattr(self, f.name)
            out.append((f.name, v))
        return out
