#!/usr/bin/env python3
"""Hand estimates of iref100n's PSRR and output noise at 1 kHz from its operating point.

  signoff sim signoff/iref100n.toml opdump --schematic --corner tt
  python3 docs/psrr-noise/hand_psrr_noise.py build/signoff/iref100n.sim.opdump/spec/opdump/tt/run.log \\
      build/signoff/iref100n/netlists/iref100n.spice views/iref100n/iref100n.spice \\
      build/signoff/iref100n/spec/values.csv

(`make psrr-noise`). Exits 1 unless each estimate is within 2x of the sign-off run's
psrr_1k and noise_1k at tt (PSRR as a ratio, not in dB).

Both use the three-node model of the loop in docs/startup/hand_tau.py (nodes VP,
VN, VG; each stack reduced stage by stage from gm, gds and gmbs), at 1 kHz with
the gate capacitance of each node (cgg) and the wiring capacitance of the
extracted netlist (docs/iref100n-psrr-noise.md gives the equations).
"""
import collections
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "startup"))
from hand_tau import read_log, stack, stack_current  # noqa: E402

F = 1e3
Q = 1.602176634e-19
K = 1.380649e-23
T = 300.15
NODES = ("VP", "VN", "VG")

# the loop's stacks, rail first, and the node each drives
GROUPS = [
    ("VP", ("MPB", "MPBC")),
    ("VP", ("MN5A", "MN5B", "MN4", "MN2")),
    ("VN", ("MPA", "MPAC")),
    ("VN", ("MN3", "MN1")),
    ("VG", ("MPC", "MPCC")),
    ("VG", ("MN6A", "MN6B", "MN7")),
]
OUTPUT = ("MNO", "MNOC")


def drawings(netlist):
    """flavour, W and L of every device of the schematic, by name (MPA, MN5A, ...)"""
    out = {}
    for line in open(netlist):
        m = re.match(r"X(M\w+?)_\d+_\d+ .* (sky130_fd_pr__[np]fet_01v8) W=([\d.]+) L=([\d.]+)", line)
        if m:
            out[m.group(1).upper()] = (m.group(2), float(m.group(3)), float(m.group(4)))
    if not out:
        sys.exit(f"{netlist}: no device lines")
    return out


def wiring(extracted):
    """wiring capacitance of each loop node, to VDD-like nets (VDD and the PMOS stacks' inner nets) and to the rest"""
    cap = collections.defaultdict(float)
    count = 0
    for line in open(extracted):
        f = line.split()
        if len(f) < 4 or not f[0][:1] in "Cc":
            continue
        try:
            value = float(f[3])
        except ValueError:
            sys.exit(f"{extracted}: unparsed capacitor: {line.strip()}")
        count += 1
        for a, b in ((f[1], f[2]), (f[2], f[1])):
            if a.upper() in NODES:
                kind = "vdd" if b.upper() == "VDD" or b.lower().startswith("xpmir_") else "gnd"
                cap[(a.upper(), kind)] += value
    if count == 0:
        sys.exit(f"{extracted}: no capacitors (is it the C extraction?)")
    return cap


def unit_noise(devs, draw):
    """gate-referred noise density of one unit of each device at 1 kHz, at the unit's own current:
    a diode-connected unit fed by an ideal current source, with the kit's models at tt"""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    current = collections.defaultdict(list)
    for x in devs:
        current[x["dev"]].append(x["id"])
    names = sorted(n for n in current if n in draw and (n.startswith("MP") or n.startswith("MN")))
    lines = ["* unit noise of iref100n's devices", f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".temp 27", "Vdd vdd 0 1.8"]
    for n in names:
        model, w, l = draw[n]
        i = sum(current[n]) / len(current[n])
        if "nfet" in model:
            lines += [f"X{n} d{n} d{n} 0 0 {model} W={w} L={l}", f"I{n} 0 d{n} dc {i:.6e} ac 1"]
        else:
            lines += [f"X{n} d{n} d{n} vdd vdd {model} W={w} L={l}", f"I{n} d{n} 0 dc {i:.6e} ac 1"]
    lines += [".control", "set num_threads=1", "op"]
    for n in names:
        dev = f"@m.x{n.lower()}.m{draw[n][0]}"
        lines += [f"let gm = {dev}[gm]", f"let gds = {dev}[gds]", f'echo "GM {n} $&gm $&gds"']
    for n in names:
        lines += [f"noise v(d{n}) I{n} lin 1 {F:g} {F:g}", "let s = onoise_spectrum", f'echo "UNIT {n} $&s"', "destroy all"]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as tmp:
        deck = os.path.join(tmp, "unit_noise.sp")
        open(deck, "w").write("\n".join(lines) + "\n")
        run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=tmp)
    volts, cond = {}, {}
    for line in run.stdout.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == "UNIT":
            volts[f[1]] = float(f[2]) ** 2
        elif len(f) == 4 and f[0] == "GM":
            cond[f[1]] = (float(f[2]), float(f[3]))

    # the diode's node noise times its conductance is the unit's drain noise; less the
    # channel's thermal noise 2kT(gms + gmd), the rest is flicker, referred to the gate
    out = {}
    for n in names:
        if n in volts and n in cond:
            gm, gds = cond[n]
            drain = volts[n] * (gm + gds) ** 2
            out[n] = (drain - 2 * K * T * (gm + 2 * gds)) / gm ** 2
    missing = [n for n in names if n not in out or not math.isfinite(out[n]) or out[n] <= 0]
    if run.returncode != 0 or missing:
        sys.exit(f"unit noise run failed (exit {run.returncode}), no figure for {missing}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return out


def run_values(path):
    """psrr_1k and noise_1k at tt from signoff's spec/values.csv"""
    out = {}
    for line in open(path):
        f = line.strip().split(",")
        if len(f) == 5 and f[0] in ("psrr_1k", "noise_1k") and f[1] == "tt":
            out[f[0]] = float(f[2])
    for row in ("psrr_1k", "noise_1k"):
        if row not in out or not math.isfinite(out[row]):
            sys.exit(f"{path}: no value of {row} at tt")
    return out


def main(log, extracted, schematic, values):
    simulated = run_values(values)
    devs = read_log(log)
    iref = None
    for line in open(log):
        if line.startswith("iref_na ="):
            iref = float(line.split("=")[1]) * 1e-9
    if not iref:
        sys.exit(f"{log}: no iref_na")
    draw = drawings(schematic)
    cap = wiring(extracted)
    s = 2j * math.pi * F

    # NODE CAPACITANCE: PMOS gates sit over VDD's well, NMOS gates over VSS
    gate = collections.defaultdict(float)
    for x in devs:
        if x["g"] in NODES and x["dev"] in draw:
            gate[(x["g"], "vdd" if "pfet" in draw[x["dev"]][0] else "gnd")] += x["cgg"]
    c_vdd = {n: gate[(n, "vdd")] + cap[(n, "vdd")] for n in NODES}
    c_gnd = {n: gate[(n, "gnd")] + cap[(n, "gnd")] for n in NODES}

    # CONDUCTANCES (hand_tau.py's, and the mirrors' output conductances)
    gP = stack_current(stack(devs, "MPB", "MPBC"), {"VP": 1.0}, 1.0)
    gA = stack_current(stack(devs, "MPA", "MPAC"), {"VP": 1.0}, 0.0)
    gC = stack_current(stack(devs, "MPC", "MPCC"), {"VP": 1.0}, 0.0)
    goA = stack_current(stack(devs, "MPA", "MPAC"), {}, 1.0)
    goC = stack_current(stack(devs, "MPC", "MPCC"), {}, 1.0)
    gN = stack_current(stack(devs, "MN3"), {"VN": 1.0}, 1.0)
    gG = stack_current(stack(devs, "MN6A", "MN6B", "MN7"), {"VG": 1.0}, 1.0)
    chB = stack(devs, "MN5A", "MN5B", "MN4", "MN2")
    aN = stack_current(chB, {"VN": 1.0}, 0.0)
    aG = stack_current(chB, {"VG": 1.0}, 0.0)
    chO = stack(devs, *OUTPUT)
    oN = stack_current(chO, {"VN": 1.0}, 0.0)
    oG = stack_current(chO, {"VG": 1.0}, 0.0)

    def solve(freq_s, rhs):
        Y = np.array([
            [gP + freq_s * (c_vdd["VP"] + c_gnd["VP"]), aN, aG],
            [gA, gN + goA + freq_s * (c_vdd["VN"] + c_gnd["VN"]), 0.0],
            [gC, 0.0, gG + goC + freq_s * (c_vdd["VG"] + c_gnd["VG"])],
        ], dtype=complex)
        v = np.linalg.solve(Y, np.array(rhs, dtype=complex))
        return oN * v[1] + oG * v[2]

    print(f"tt, 27 C, 1.8 V: Iref = {iref*1e9:.3f} nA (op dump of the schematic)")
    for n in NODES:
        print(f"node {n}: C to VDD {c_vdd[n]*1e12:.3f} pF (wiring {cap[(n, 'vdd')]*1e15:.1f} fF), "
              f"C to ground {c_gnd[n]*1e12:.3f} pF (wiring {cap[(n, 'gnd')]*1e15:.1f} fF)")
    print(f"g_P {gP*1e6:.3f} uS, g_A {gA*1e6:.3f}, g_C {gC*1e6:.3f}, g_N {gN*1e6:.3f}, g_G {gG*1e6:.3f}, "
          f"a_N {aN*1e6:.3f}, a_G {aG*1e6:.3f}; output o_N {oN*1e6:.3f}, o_G {oG*1e6:.4f} uS; "
          f"mirror output conductance A {goA*1e12:.2f} pS, C {goC*1e12:.2f} pS")

    # PSRR: VDD moves by 1 V; the PMOS sources, gates' wells and VDD's wiring move with it
    for label, freq_s in (("DC", 0.0), (f"{F:g} Hz", s)):
        rhs = [gP + freq_s * c_vdd["VP"], gA + goA + freq_s * c_vdd["VN"], gC + goC + freq_s * c_vdd["VG"]]
        di = solve(freq_s, rhs)
        psrr_db = 20 * math.log10(abs(di) / iref)
        print(f"PSRR at {label}: |dIref/Iref| / |dVDD| = {abs(di)/iref*100:.4f} %/V, {psrr_db:.2f} dB")

    # NOISE
    unit = unit_noise(devs, draw)
    rows = []
    for node, names in GROUPS + [(None, OUTPUT)]:
        ch = stack(devs, *names)
        if node is None:
            h = 1.0
        else:
            rhs = [1.0 if n == node else 0.0 for n in NODES]
            h = abs(solve(s, rhs))
        for j, st in enumerate(ch):
            t = stack_current(ch, {}, 0.0, noise_stage=j)
            name = st[0]["dev"]
            flicker = sum(u["gm"] ** 2 * unit[u["dev"]] for u in st)
            thermal = sum(2 * K * T * (u["gm"] + 2 * u["gds"] + u["gmbs"]) for u in st)
            rows.append((h ** 2 * t ** 2 * flicker, h ** 2 * t ** 2 * thermal, name))
    flicker_total = sum(r[0] for r in rows)
    thermal_total = sum(r[1] for r in rows)
    total = flicker_total + thermal_total
    per_device = collections.defaultdict(lambda: [0.0, 0.0])
    for r in rows:
        per_device[r[2]][0] += r[0]
        per_device[r[2]][1] += r[1]
    print(f"noise at {F:g} Hz: {math.sqrt(total)*1e15:.1f} fA/rtHz "
          f"(flicker {math.sqrt(flicker_total)*1e15:.1f}, thermal {math.sqrt(thermal_total)*1e15:.1f} fA/rtHz)")
    print("share of the output noise power by device (flicker + thermal):")
    for name, (fl, th) in sorted(per_device.items(), key=lambda kv: -sum(kv[1])):
        if (fl + th) / total >= 0.01:
            print(f"  {name:6s} {(fl+th)/total*100:5.1f} %  (flicker {fl/total*100:4.1f} %, thermal {th/total*100:4.1f} %)")
    print("gain from a node's injected current to IOUT at 1 kHz: " + ", ".join(
        f"{n} {abs(solve(s, [1.0 if m == n else 0.0 for m in NODES])):.3f}" for n in NODES))

    # HELD AGAINST THE SIGN-OFF RUN
    bad = []
    psrr_ratio = 10 ** ((psrr_db - simulated["psrr_1k"]) / 20)
    noise_ratio = math.sqrt(total) * 1e15 / simulated["noise_1k"]
    for name, hand, run, ratio in (("psrr_1k", f"{psrr_db:.2f} dB", f"{simulated['psrr_1k']:.2f} dB", psrr_ratio),
                                   ("noise_1k", f"{math.sqrt(total)*1e15:.1f} fA/rtHz", f"{simulated['noise_1k']:.1f} fA/rtHz", noise_ratio)):
        ok = 0.5 <= ratio <= 2.0
        print(f"{name}: hand {hand}, sign-off run {run} at tt, ratio {ratio:.3f} ({'within' if ok else 'NOT within'} 2x)")
        if not ok:
            bad.append(name)
    if bad:
        sys.exit(f"the hand estimate misses the sign-off run by more than 2x in {', '.join(bad)}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
