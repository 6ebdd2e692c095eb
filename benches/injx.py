"""Bench injx: the charge that the drawn and extracted injector pulls out of xp for one reference
pulse (the locked row inj_charge_extracted, figure charge_fc; signoff/injector.toml).

The deck is benches/blocks/injector_charge.sp's circuit with the injector taken from
$SIGNOFF_NETLIST (the extracted block; the schematic with `signoff sim ... --schematic`):
- pp/pn from the pulse generator's schematic (analog/pulsegen.sp, its reft into the TSPC stage of
  analog/tspc_div2.sp as in the top level), fed by a 200 MHz reference 0 .. vdd with 50 ps linear
  edges through 50 ohm, at the corner's vdd; pp and pn carry the top level's wires (Cwpp, Cwpn of
  analog/emilc_top.sp);
- ib: 50 uA from vddh into the ib pin (a bench source in the bandgap's role);
- xp and xn: each into the ring's stage-1 load, rppd w=2u l=3.7u as analog/ring.sp's xr1p/xr1n,
  from a source at vddh - 0.22 V: the Thevenin form of that load to vddh carrying the stage's
  standing current, which holds the node at the stage's mid level (the middle of its 0.43 V DC
  swing); and each to vss through the ring's stage-1 node capacitance C_node (below).
- Stimulus: rising reference edges at 1, 6 and 11 ns; the figures come from the third reference
  period, 11 to 16 ns.

charge_fc is the integral over that period of the current at the injector's xp port (a 0 V source
in series with it, positive into the injector): q1c's collector current and the displacement
current of the block's own capacitance on xp, which integrates to nearly zero over a period that
ends where it started. q1c_fc is q1c's collector current alone (the extracted HBT keeps its name),
qn_fc the same port charge on xn (the dummy: about zero).

C_node, the ring's stage-1 node capacitance, is estimated from the ring's schematic at the corner
by a small-signal run (node_cap_ff): every element of analog/ring.sp on xp but its load (its two
pair HBTs' collectors, the latch's and stage 2's bases, the band bank; the drawn ring's schematic
has no wire estimate since its wiring is in its extraction, which this estimate leaves out),
with the elements behind the bank's plates (the band switches), copied from the file; the other
nodes held at the stage's rest: xn, op, on, s2n, s2p at vddh - 0.22 V; the tails tm1, tm2 and tl1
as DC sinks of the stage's balanced branch currents under 1 nF (a differential kick sees them as
AC ground); the band switches' gates at the code of band 7, where every unit is out (the least
capacitance, so the deepest dip and the least charge: the bound's worst band). C_node is the
capacitive part of the current that a 1 V AC source at 3.2 GHz on xp drives, over 2 pi f.
The top level's wire from the injector to the ring (80 um of Metal3, cw_inj_ring) and the drawn
ring's own wiring on xp (about 14 fF extracted) are left out: more capacitance would only deepen
the charge, so the estimate errs on the bound's side. The figures below were measured with the
ring's 8.4 fF estimate Cw1p still in its schematic.

Measured (ngspice 45, 2026-12-21; the layout of layout/injector.py with its substrate ties and mirror-row
dummies, 2059 um2, 167.1 fF of wiring; signoff run signoff/injector.toml, SIGNOFF PASS):
  extracted: charge_fc (fC)          181.06  164.95  166.20
Measured before those repairs (ngspice 45, 2026-12-20; 2059 um2, 152.6 fF of wiring):
                                     tt      slow    fast
  extracted: charge_fc (fC)          183.94  167.65  169.12   (signoff run signoff/injector.toml)
             q1c_fc (fC)             189.30  172.53  172.50
             pp width (ps)           125.7   146.7   100.8
             xp's dip (mV)           815     698     816
  schematic: charge_fc (fC)          179.72  163.90  166.64   (signoff sim signoff/injector.toml
                                                               injx --corner C --schematic)
  node_cap_ff (band 7)               38.88   41.93   36.40
The node estimate at tt is 57.7 fF at band 5 and 143.0 fF at band 0 (the same deck at those bands);
benches/blocks/injector_charge.sp took 60 fF, and the block's own 11.2 fF wire loads, which this
bench leaves to the top level: 208.9 / 206.1 / 200.4 fC there.
"""

import re
import sys
from pathlib import Path

from benchlib import ROOT, BenchError, Corner, bench_main, meas, run_ngspice, top_wire_load

import injx_meas  # noqa: E402  (meas/ is on the path through benchlib)

REF_PERIOD = 5e-9
WINDOW = (11e-9, 16e-9)           # the third reference period
REST_AT = 10.9e-9                 # xp's rest level just before it
RING_PERIOD = 312.5e-12           # 3.2 GHz
MID_BELOW_VDDH = 0.22             # the stage's mid level under vddh
CAP_FREQ = 3.2e9                  # the node capacitance is read at the ring's frequency
BAND = 7                          # every band unit out

# the stage's balanced branch currents (analog/ring.sp: 0.84 mA a stage at tt; main tail 112
# units, 0.60 mA, latch tail 7 units, 38 uA, and the fine DAC's 0.2 mA shared at mid code)
MAIN_TAIL_A = 0.70e-3
LATCH_TAIL_A = 0.14e-3
TAIL_SINKS = {"tm1": MAIN_TAIL_A / 2, "tm2": MAIN_TAIL_A / 2, "tl1": LATCH_TAIL_A}
HELD_MID = ("xn", "op", "on", "s2n", "s2p")
LOAD_NAMES = ("xr1p",)


def ring_subckt():
    """(the .param lines, the element lines) of the ring subcircuit in analog/ring.sp."""
    text = (ROOT / "analog" / "ring.sp").read_text()
    body = re.search(r"(?ims)^\.subckt\s+ring\b.*?$(.*?)^\.ends", text)
    if not body:
        raise BenchError("analog/ring.sp holds no .subckt ring")
    lines, joined = [], []
    for line in body.group(1).splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    params = [line for line in joined if line.lower().startswith(".param")]
    elements = [line for line in joined if not line.startswith(".")]
    return params, elements


def _nodes(line):
    """An element line's nodes: a capacitor's two, an x-line's words up to its model (the first
    word that is no node: it is followed by key=value words or ends the line)."""
    words = line.split()
    if words[0][0].lower() == "c":
        return words[1:3]
    names = [w for w in words[1:] if "=" not in w]
    return names[:-1]


def node_cap_deck(corner, band=BAND):
    """The small-signal deck of the ring's stage-1 node xp (see the module's text)."""
    params, elements = ring_subckt()
    held = {"vddh", "vss", "0", "xp", *HELD_MID, *TAIL_SINKS}
    gates = {f"bt{k}" for k in range(7)}
    taken, frontier, seen = [], {"xp"}, set()
    while frontier:
        node = frontier.pop()
        seen.add(node)
        for line in elements:
            name = line.split()[0].lower()
            nodes = [n.lower() for n in _nodes(line)]
            if node in nodes and name not in LOAD_NAMES and line not in taken:
                taken.append(line)
                frontier |= {n for n in nodes if n not in held and n not in gates and n not in seen}
    used = {n.lower() for line in taken for n in _nodes(line)}
    if not any(line.split()[0].lower().startswith("xc1p") for line in taken) or "xq2m1" not in \
            {line.split()[0].lower() for line in taken}:
        raise BenchError("analog/ring.sp: no band bank or stage-2 base on xp; the node estimate needs them")
    out = [f"EMILC injx: the ring's stage-1 node capacitance at band {band}", f".include {corner.header}"]
    out += [p.replace(".param", ".param", 1) for p in params]
    out += ["vh vddh 0 {vddh}", "v0ss vss 0 0", f"vx xp 0 dc {{vddh - {MID_BELOW_VDDH}}} ac 1"]
    out += [f"v{n} {n} 0 {{vddh - {MID_BELOW_VDDH}}}" for n in HELD_MID if n in used]
    for n, amps in TAIL_SINKS.items():
        if n in used:
            out += [f"i{n} {n} 0 {amps:g}", f"c{n} {n} 0 1n"]
    out += [f"v{g} {g} 0 {{vddh * {int(k >= band)}}}" for k, g in ((int(g[2:]), g) for g in sorted(gates)) if g in used]
    out += ["* the ring's elements on xp (analog/ring.sp), its load left out"] + taken
    out += [".control", f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
            f"let cnode = -imag(i(vx)) / (2 * pi * {CAP_FREQ:g})", "let node_cap_ff = cnode * 1e15",
            "print node_cap_ff", ".endc", ".end", ""]
    return "\n".join(out)


def charge_deck(corner, c_node):
    vdd = "{vdd}"
    return "\n".join([
        "EMILC injx: the injector's charge per reference pulse",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'analog' / 'pulsegen.sp'}",
        f".include {ROOT / 'analog' / 'tspc_div2.sp'}",
        "vh vddh 0 {vddh}",
        f"vl vdd 0 {vdd}",
        f"vm mid 0 {{vddh - {MID_BELOW_VDDH}}}",
        f"vrefs refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n {REF_PERIOD:g})",
        "rref refs ref 50",
        "iib vddh ib 50u",
        "xpg vdd 0 ref vdd pp pn reft pulsegen",
        f"cwpp pp 0 {top_wire_load('Cwpp')}",
        f"cwpn pn 0 {top_wire_load('Cwpn')}",
        "xtref vdd 0 reft clk clkb tspc_div2",
        f"cwclk clk 0 {top_wire_load('Cwclk')}",
        "* the injector, its xp and xn ports through 0 V sources (the current at each port)",
        "xinj vddh 0 ib pp pn xpi xni injector",
        "vmxp xp xpi 0",
        "vmxn xn xni 0",
        "* the ring's stage-1 loads",
        "xlp mid xp 0 rppd w=2u l=3.7u b=0",
        "xln mid xn 0 rppd w=2u l=3.7u b=0",
        f"cnp xp 0 {c_node:.4g}",
        f"cnn xn 0 {c_node:.4g}",
        "* device currents are vectors of a transient only when saved, so every column is saved",
        ".save i(vmxp) i(vmxn) @q.xinj.xq1c.qnpn13g2[ic] v(pp) v(xp) v(vdd) i(vh)",
        ".option method=trap",
        ".control",
        "set noaskquit",
        f"tran 1p {WINDOW[1]:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata injx.txt i(vmxp) i(vmxn) @q.xinj.xq1c.qnpn13g2[ic] v(pp) v(xp) v(vdd) i(vh)",
        ".endc",
        ".end",
        "",
    ])


def figures(data, vdd):
    """The bench's figures from the charge run's columns (see the module's text)."""
    for key in ("time", "i(vmxp)", "i(vmxn)", "v(pp)", "v(xp)", "i(vh)"):
        if key not in data:
            raise meas.MeasureError(f"the charge run wrote no column {key}")
    t = data["time"]
    q1c = next((data[k] for k in data if k.lower().startswith("@q.xinj.xq1c")), None)
    out = {
        "charge_fc": injx_meas.charge(t, data["i(vmxp)"], *WINDOW) * 1e15,
        "qn_fc": injx_meas.charge(t, data["i(vmxn)"], *WINDOW) * 1e15,
    }
    if q1c is not None:
        out["q1c_fc"] = injx_meas.charge(t, q1c, *WINDOW) * 1e15
    width = injx_meas.pulse_width(t, data["v(pp)"], vdd / 2, WINDOW[0])
    out["wpp_ps"] = width * 1e12
    out["share"] = width / RING_PERIOD
    out["dxp_mv"] = injx_meas.dip(t, data["v(xp)"], REST_AT, WINDOW[0], WINDOW[0] + 1e-9) * 1e3
    out["i_vddh_ma"] = -injx_meas.mean(t, data["i(vh)"], *WINDOW) * 1e3
    return out


def main():
    corner = Corner()
    # "long": the configurations run side by side, and this bench's two short runs must not wait
    # behind the models configuration's sample runs (benchlib's pool, its classes)
    log = run_ngspice(corner.dir / "node_cap", node_cap_deck(corner), priority="long")
    c_ff = meas.figures_from_log(log, ["node_cap_ff"])["node_cap_ff"]
    if not 1.0 < c_ff < 1000.0:
        raise BenchError(f"the ring's stage-1 node capacitance came out {c_ff:g} fF")
    run_ngspice(corner.dir / "charge", charge_deck(corner, c_ff * 1e-15), priority="long")
    data = meas.read_wrdata(corner.dir / "charge" / "injx.txt")
    result = figures(data, corner.vdd)
    print(f"* injx at {corner.name} (ngspice; the injector from {corner.netlist}): one reference pulse "
          f"of the pulse generator's schematic, xp and xn on the ring's stage-1 load and {c_ff:.1f} fF "
          f"(the ring's stage-1 node at band {BAND}, from analog/ring.sp)")
    print(f"node_cap_ff = {c_ff:.3f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    bench_main("injx", main)
