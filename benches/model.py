#!/usr/bin/env python3

import argparse
import importlib.util
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import behaviour, linear  # noqa: E402
from model import fit as blocks  # noqa: E402
from oshspur import measure, sim  # noqa: E402
from oshspur.top import CELLS, DESIGN_GAIN_CODE, GAIN_BITS  # noqa: E402

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
loop_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_bench)

LOCK_N = (12, 13, 14, 15, 16)
LOCK_RUN = 40e-6
SETTLED_WINDOW = 1e-6  # the last stretch of the run, after lock has held for SETTLED_RUN
SETTLED_ERROR = 150e-12  # the lock rows' own figure for a settled loop

TOP_RUN = 20e-9  # whole transistor top timed for the speed ratio
TOP_PUMP, TOP_REFERENCE = 2e-9, 3e-9


def lock_figures(edges, t_stop):
    """Lock time after reset release, and the largest phase error over the settled end of the run."""
    lock = edges.get("logic_lock", np.array([]))
    if lock.size == 0:
        return None, None
    ref, fb = edges.get("ref_d"), edges.get("fb_d")
    ref = ref[ref > t_stop - SETTLED_WINDOW]
    if ref.size < 10:
        return float(lock[0] - behaviour.RESET_RELEASE), None
    errors = measure.phase_errors(ref[:-1], fb)
    return float(lock[0] - behaviour.RESET_RELEASE), float(np.max(np.abs(errors)))


def trim_residue(fit, n, band, code):
    """Icp(code) x Kvco/f over its design value, less one, with Kvco/f between the presets as the trim counts it."""
    rising = blocks.frequency(fit, band, fit["vhi"]) - blocks.frequency(fit, band, fit["vlo"])
    kvco_per_f = float(rising) / (n * linear.REF_HZ) / (fit["vhi"] - fit["vlo"])
    ratio = linear.pump_current(fit, code, incremental=False) / linear.pump_current(fit, DESIGN_GAIN_CODE, incremental=False)
    return ratio * kvco_per_f / 0.25 - 1


def codes_at(path, time):
    """Band and gain code that the logic drives at a time, from the levels in a VCD file written by eprvcd."""
    names, changes = behaviour.vcd_changes(path)
    bits = {"band": [f"logic_band{bit}" for bit in range(4)], "gain": [f"logic_gain{bit}" for bit in range(GAIN_BITS)]}
    missing = [name for group in bits.values() for name in group if name not in names]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    levels = {}
    for moment, name, level in changes:
        if moment > time:
            break
        levels[name] = level
    codes = {}
    for group, names_of_bits in bits.items():
        values = [levels.get(name) for name in names_of_bits]
        if any(value not in ("0", "1") for value in values):
            raise ValueError(f"{path}: {group} is not known at {time * 1e6:.3f} us")
        codes[group] = sum(1 << bit for bit, value in enumerate(values) if value == "1")
    return codes


def transient_seconds(log):
    """ngspice's own CPU time of the transient analysis, which leaves out loading and the operating point."""
    found = re.findall(r"Transient analysis time = ([0-9.eE+-]+)", log)
    if not found:
        raise RuntimeError("ngspice printed no transient analysis time")
    return float(found[-1])


def top_speed(folder, header, netlist, corner, vdd, fit):
    """Transient CPU seconds per simulated microsecond of the whole transistor top, at the band and vctrl the fit gives for the target."""
    n = blocks.CORNER_N[corner]
    band = linear.search_band(fit, n)
    vctrl, _, _ = linear.landing(fit, n, band)
    preset = {"band": band, "vctrl": vctrl}
    deck = loop_bench.top_deck(header, netlist, corner, vdd, preset, TOP_PUMP, TOP_REFERENCE, TOP_RUN,
                               f"oshspur top speed {corner}", ["v(xpll.ph0)", "v(fb)"])
    folder.mkdir(parents=True, exist_ok=True)
    waves = loop_bench.run(folder, deck, "top_speed")

    # The ring must run near the target, or the deck timed something else
    settled = waves["time"] > TOP_RUN / 2
    frequency = measure.frequency(waves["time"][settled], waves["v(xpll.ph0)"][settled], vdd / 2)
    if abs(frequency / (n * linear.REF_HZ) - 1) > 0.1:
        raise RuntimeError(f"the timed top runs at {frequency / 1e6:.1f} MHz, not near {n * linear.REF_HZ / 1e6:.0f} MHz")
    seconds = transient_seconds((folder / "top_speed.log").read_text())
    return seconds / (TOP_RUN * 1e6), band, vctrl


def main():
    parser = argparse.ArgumentParser(description="Behavioural loop model: block fits, linear loop, noise budget, lock from reset")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder outside sign-off (default build/run/model/bench_CORNER)")
    parser.add_argument("--skip-noise", action="store_true", help="leave out the noise budget")
    parser.add_argument("--skip-top", action="store_true", help="leave out the timed transistor top")
    args = parser.parse_args()
    corner = args.corner

    # A crossing fits its blocks at the N of its transistor corner
    process = os.environ.get("SIGNOFF_PROCESS", corner)
    if process not in blocks.CORNER_N:
        sys.exit(f"no model setup for corner {corner}")
    if corner not in blocks.CORNER_N and not (args.skip_noise and args.skip_top):
        sys.exit(f"the noise budget and the timed top have no setup at {corner}")
    folder, header, netlist, vdd = sim.bench_setup(corner, args.out, f"model/bench_{corner}", CELLS)
    failed, cost = [], {}
    mark = sim.cpu_minutes()

    # BLOCK FITS
    fit = blocks.fit_blocks(corner, header, netlist, folder / "fit", vdd=vdd, n=blocks.CORNER_N[process])
    cost["fits"], mark = sim.cpu_minutes() - mark, sim.cpu_minutes()
    print(f"kvco_band7_mhz_per_v = {blocks.kvco(fit, 7, fit['vpre']) / 1e6:.1f}")
    design = DESIGN_GAIN_CODE
    print(f"icp_bypass_code{design}_ua = {linear.pump_current(fit, design, booster=False) * 1e6:.2f}")
    print(f"r1_kohm = {fit['r1'] / 1e3:.2f}")
    print(f"c1_pf = {fit['c1'] * 1e12:.2f}")
    print(f"c2_pf = {fit['c2'] * 1e12:.3f}")
    print(f"reset_delay_ps = {fit['reset_delay_s'] * 1e12:.0f}")
    print(f"conv_gain_up = {fit['conv_gain_up']:.3f}")
    print(f"conv_gain_dn = {fit['conv_gain_dn']:.3f}")
    print(f"latency_ns = {fit['latency_s'] * 1e9:.2f}")
    # Input width in excess of the detector's own pulse that the converters swallow
    dead = max(-fit[f"conv_offset_{side}_s"] / fit[f"conv_gain_{side}"] for side in ("up", "dn")) - fit["reset_delay_s"]
    print(f"conv_dead_zone_ps = {dead * 1e12:.0f}")

    # PUMP GAIN AT THE LOCK WIDTH
    for side in ("up", "dn"):
        print(f"lock_width_{side}_ps = {linear.lock_width(fit, side) * 1e12:.1f}")
        print(f"charge_slope_{side} = {linear.charge_slope(fit, side):.3f}")
    table, dc = linear.table_current(fit, design), linear.pump_current(fit, design, incremental=False)
    print(f"icp_booster_code{design}_ua = {dc * 1e6:.2f}")
    print(f"icp_incremental_code{design}_ua = {table * 1e6:.2f}")
    print(f"icp_incremental_ratio = {table / dc:.3f}")

    # CHAIN SLOPE AT ZERO ERROR, THE LINEAR LOOP'S PUMP GAIN
    chain = linear.pump_current(fit, design)
    print(f"chain_slope_code{design}_ua = {chain * 1e6:.2f}")
    print(f"chain_ratio = {chain / dc:.3f}")
    print(f"chain_charge_zero_fc = {np.interp(0.0, fit['chain_error_s'], fit['chain_charge_c']) * 1e15:.2f}")

    # LINEAR LOOP
    rows = linear.analyse(fit)
    (folder / "linear.json").write_text(json.dumps(rows, indent=1))
    bandwidths = [row["bw_hz"] for row in rows]
    bw_low, bw_high = min(bandwidths) / 1e6, max(bandwidths) / 1e6
    for end in ("low", "high"):
        gains = [row["gain_rel"] for row in rows if row["end"] == end]
        print(f"loop_gain_{end}_end = {max(gains, key=lambda gain: abs(gain - 1)):.3f}")
    for row in rows:
        if row["end"] == "low":
            print(f"n{row['n']}_band = {row['band']}")
            print(f"n{row['n']}_gain_code = {row['code']}")
    print(f"bw_low_mhz = {bw_low:.3f}")
    print(f"bw_high_mhz = {bw_high:.3f}")
    # Both ends under the one name: signoff judges every value printed under a name, so rows
    # bandwidth_min and bandwidth_max each hold both ends of the span.
    print(f"bw_mhz = {bw_low:.3f}")
    print(f"bw_mhz = {bw_high:.3f}")
    print(f"pm_deg = {min(row['pm_deg'] for row in rows):.2f}")

    # TRIM RESIDUE
    # Kvco/f is taken between the presets, as the trim counts it, and the pump's code against the design code.
    residues = [abs(trim_residue(fit, row["n"], row["band"], row["code"])) for row in rows if row["end"] == "low"]
    print(f"rule_trim_residue_pct = {100 * max(residues):.2f}")

    # NOISE BUDGET
    if not args.skip_noise:
        from model import noise
        n = blocks.CORNER_N[corner]
        band = linear.search_band(fit, n)
        code = linear.gain_code(fit, band, n)
        vctrl, _, _ = linear.landing(fit, n, band)
        loop = {"icp": linear.pump_current(fit, code), "kvco_hz_per_v": float(blocks.kvco(fit, band, vctrl)), "n": n,
                "r1": fit["r1"], "c1": fit["c1"], "c2": fit["c2"], "latency_s": fit["latency_s"],
                "f_ref": linear.REF_HZ, "f_vco": n * linear.REF_HZ, "band": band}
        result = noise.budget(corner, header, netlist, folder / "noise", loop)
        print(f"jitter_ps = {result['jitter_ps']:.3f}")
        for name, value in result["by_source"].items():
            print(f"jitter_{name}_ps = {value:.4g}")
        (folder / "noise" / "budget.json").write_text(json.dumps(result, indent=1))
    cost["noise"], mark = sim.cpu_minutes() - mark, sim.cpu_minutes()

    # LOCK FROM RESET WITH THE LOGIC
    model_cpu, simulated, lock_times, lock_residues = 0.0, 0.0, [], []
    for n in LOCK_N:
        run_folder = folder / f"lock_n{n}"
        edges, _, log = behaviour.lock_run(fit, n, run_folder, LOCK_RUN)
        t_stop = max(max(times) for times in edges.values() if len(times))
        model_cpu, simulated = model_cpu + transient_seconds(log), simulated + t_stop
        lock_time, settled_error = lock_figures(edges, t_stop)
        if lock_time is None:
            failed.append(f"N = {n}: the logic never asserted lock in {LOCK_RUN * 1e6:.0f} us")
            continue
        print(f"lock_n{n}_us = {lock_time * 1e6:.2f}")
        codes = codes_at(run_folder / "edges.vcd", lock_time + behaviour.RESET_RELEASE)
        print(f"lock_n{n}_band = {codes['band']}")
        print(f"lock_n{n}_gain_code = {codes['gain']}")
        lock_residues.append(trim_residue(fit, n, codes["band"], codes["gain"]))
        print(f"lock_n{n}_trim_residue_pct = {100 * lock_residues[-1]:.2f}")
        if settled_error is None or settled_error > SETTLED_ERROR:
            failed.append(f"N = {n}: lock asserted but the phase error did not settle within "
                          f"{SETTLED_ERROR * 1e12:.0f} ps ({settled_error})")
            continue
        print(f"settled_n{n}_ps = {settled_error * 1e12:.1f}")
        lock_times.append(lock_time)
    if len(lock_times) == len(LOCK_N):
        print(f"lock_us = {max(lock_times) * 1e6:.2f}")
    # The row takes the worse of the rule on the fitted map and the trim that the co-simulated
    # logic ran, on the band it chose: at two equally near bands the logic may keep the other one.
    if len(lock_residues) == len(LOCK_N):
        lock_residue = max(abs(residue) for residue in lock_residues)
        print(f"lock_trim_residue_pct = {100 * lock_residue:.2f}")
        print(f"trim_residue_pct = {100 * max(residues + [lock_residue]):.2f}")

    cost["lock"], mark = sim.cpu_minutes() - mark, sim.cpu_minutes()

    # SPEED AGAINST THE WHOLE TRANSISTOR TOP
    if not args.skip_top:
        top_per_us, top_band, top_vctrl = top_speed(folder / "top", header, netlist, corner, vdd, fit)
        cost["top"] = sim.cpu_minutes() - mark
        per_us = model_cpu / (simulated * 1e6)
        print(f"top_band = {top_band}")
        print(f"top_vctrl = {top_vctrl:.4f}")
        print(f"top_cpu_s_per_us = {top_per_us:.1f}")
        print(f"model_cpu_s_per_us = {per_us:.3f}")
        print(f"model_speedup = {top_per_us / per_us:.0f}")

    # COST
    for part, minutes in cost.items():
        print(f"cpu_{part}_minutes = {minutes:.2f}")
    for line in sim.stored_lines():
        print(line)
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")

    # A loop that does not lock or settle is a result, not a failed simulation: its reasons are
    # printed, row model_lock_runs counts them, and lock_time has no figure.
    for reason in failed:
        print(f"* lock run failed: {reason}")
    print(f"lock_runs_failed = {len(failed)}")


if __name__ == "__main__":
    main()
