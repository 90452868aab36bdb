#!/usr/bin/env python3
"""Error mirror gain on identical mismatch draws (make gain-sweep, make load-range).

ngspice draws the kit's mismatch in the order in which it expands the
netlist, so a change in the count of NM2's units moves the draw of every
device after it. Every variant here therefore holds the same five NM2
units, the gain's count of them on FB and the rest with all four terminals
on VSS. Only those drains differ between the variants, and each device keeps
its own draw. The width of one NM2 device is not used as the gain because
the kit's corner shift of the threshold depends on W, so that a W = 3 um
device would not track NM1's units of 1 um at ss.
"""

import argparse
import os
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuastim_measure import MeasureError, figures  # noqa: E402
from cuastim_measure.channel import about, one_window, signed  # noqa: E402
from cuastim_measure.wrdata import read  # noqa: E402

GAINS = ("0.50", "0.75", "1.00", "1.25")
SLOTS = 5
# NM2 grown in place to four units, the way that moves later draws
IN_PLACE = "1.00_in_place"
BOUND_V = 2.55
BAND_PCT = 5.0
REFERENCE_LOAD = 3500

MIRROR = ROOT / "spice" / "cuastim_error_mirror.spice"
BENCH = ROOT / "benches" / "mismatch.sp"
CELLS = ["cuastim_channel", "cuastim_core", "cuastim_hbridge", "cuastim_dac",
         "cuastim_level_shifter", "cuastim_regulator", "cuastim_residual"]


def fail(message):
    raise SystemExit(f"gain_sweep: {message}")


# variant netlists

def units(lines, prefix):
    return [index for index, line in enumerate(lines)
            if line.split() and line.split()[0].upper().startswith(prefix)]


def mirror_variant(text, count, slots):
    """The mirror with count NM2 units on FB out of slots, the spares tied to VSS."""
    lines = text.splitlines()
    nm1, nm2 = units(lines, "XNM1_"), units(lines, "XNM2_")
    if not nm1 or not nm2:
        fail(f"{MIRROR} has no XNM1_ or XNM2_ units")
    words = lines[nm2[0]].split()
    if words[1:5] != ["FB", "IFEED", "VSS", "VSS"]:
        fail(f"{MIRROR}: {words[0]} is not FB IFEED VSS VSS")
    body = []
    for slot in range(slots):
        nets = words[1:5] if slot < count else ["VSS"] * 4
        body.append(" ".join([f"XNM2_{slot}"] + nets + words[5:]))
    first = nm2[0]
    while first > 0 and lines[first - 1].startswith("*") and first - 1 not in nm1:
        first -= 1
    label = (f"* NM2, {count} of {slots} units on FB, the others tied off" if count < slots
             else f"* NM2, {count} units on FB")
    kept = [line for index, line in enumerate(lines) if index not in nm2]
    position = first - sum(1 for index in nm2 if index < first)
    comments = nm2[0] - first
    return "\n".join(kept[:position] + [label] + body + kept[position + comments:]) + "\n"


def read_cells(paths):
    """{subcircuit: [(instance, model)]} of SPICE files."""
    cells, current = {}, None
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = cells.setdefault(words[1].lower(), [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                plain = [word for word in words if "=" not in word]
                current.append((plain[0].lower(), plain[-1].lower()))
    return cells


def kit_leaves(cells, instances, prefix):
    for instance, model in instances:
        path = f"{prefix}.{instance}" if prefix else instance
        if model in cells:
            yield from kit_leaves(cells, cells[model], path)
        elif model.startswith("sky130_fd_pr__"):
            yield path, model
        else:
            fail(f"{path}: {model} is neither a cell nor a kit device")


def drawn_parameters(path, model):
    """ngspice vectors of the mismatch that the kit draws for one device."""
    if "fet_" in model:
        return [f"@m.{path}.m{model}[delvto]"]
    if model == "sky130_fd_pr__res_high_po":
        return [f"@r.{path}.rbody[resistance]", f"@r.{path}.rhead[resistance]"]
    if model == "sky130_fd_pr__cap_mim_m3_1":
        return [f"@c.{path}.c1[capacitance]"]
    fail(f"{path}: no drawn parameter known for {model}")


def draws_deck(bench, mirror, out):
    """The mismatch bench, printing every device's drawn parameter after its own run."""
    text = bench.read_text()
    paths = [ROOT / "spice" / f"{cell}.spice" for cell in CELLS if cell != "cuastim_error_mirror"]
    paths += [mirror, bench.parent / "reference.inc"]
    cells = read_cells(paths)
    top = [(words[0].lower(), words[-1].lower()) for words in
           (line.split() for line in text.split(".control")[0].splitlines())
           if words and words[0][0] in "Xx"]
    vectors = [vector for path, model in kit_leaves(cells, top, "")
               for vector in drawn_parameters(path, model)]

    def moved(match):
        return f".include {os.path.relpath(bench.parent / match.group(1), out)}"

    text = re.sub(r"^\.include (\S+)", moved, text, flags=re.M)
    prints = ["set numdgt=15"]
    for index, vector in enumerate(vectors):
        prints.append(f"print {vector} {'>' if index == 0 else '>>'} draws.txt")
    if text.count(".endc") != 1:
        fail(f"{bench} must hold one .endc")
    return text.replace(".endc", "\n".join(prints) + "\n.endc"), len(vectors)


def write_variants(out):
    out.mkdir(parents=True, exist_ok=True)
    product = MIRROR.read_text()
    nm1 = len(units(product.splitlines(), "XNM1_"))
    variants = {}
    for gain in GAINS:
        count = round(float(gain) * nm1)
        if abs(count / nm1 - float(gain)) > 1e-9 or count > SLOTS:
            fail(f"gain {gain} is not a whole number of units of 1/{nm1} up to {SLOTS}")
        variants[gain] = mirror_variant(product, count, SLOTS)
    variants[IN_PLACE] = mirror_variant(product, nm1, nm1)
    for name, text in variants.items():
        mirror = out / f"mirror_{name}.spice"
        mirror.write_text(text)
        deck, count = draws_deck(BENCH, mirror, out)
        (out / f"draws_{name}.sp").write_text(deck)
        print(f"{os.path.relpath(mirror, ROOT)}: {describe(text)}, draws deck printing {count} parameters")
    print("the core is simulated from its schematic (gain/channel.toml), so ngspice expands "
          "and draws it in the schematic's order")


def describe(text):
    lines = text.splitlines()
    nm2 = [lines[index].split() for index in units(lines, "XNM2_")]
    on_fb = sum(1 for words in nm2 if words[1] == "FB")
    return f"NM2 {on_fb} of {len(nm2)} units on FB against NM1 of {len(units(lines, 'XNM1_'))}"


def same_waves(product, variant):
    """Byte-for-byte comparison of the wrdata files that two runs share."""
    names = sorted(path.name for path in product.glob("*.txt") if (variant / path.name).is_file())
    if not names:
        fail(f"{product} and {variant} share no wrdata file")
    status = 0
    for name in names:
        same = (product / name).read_bytes() == (variant / name).read_bytes()
        print(f"{name}: {'identical' if same else 'DIFFERENT'}")
        status |= not same
    return status


# post of the load-range bench

def range_figures(currents, bound=BAND_PCT, reference=REFERENCE_LOAD):
    """(largest load with every load up to it inside the band, the band's edge by
    interpolation or None past the sweep, error at 10 kOhm or None) of one phase."""
    errors = figures.current_error_pct(currents, reference)
    loads = sorted(errors)
    inside, edge = None, None
    for load in loads:
        if abs(errors[load]) > bound:
            if inside is not None:
                previous = errors[inside]
                limit = bound if errors[load] > 0 else -bound
                edge = inside + (load - inside) * (limit - previous) / (errors[load] - previous)
            break
        inside = load
    if inside is None:
        raise MeasureError(f"the lightest load {loads[0]} ohm is already outside +-{bound} %")
    return inside, edge, errors.get(10000)


def post_range(directory, loads):
    if REFERENCE_LOAD not in loads:
        raise MeasureError(f"the loads must include {REFERENCE_LOAD} ohm")
    currents = {"cath": {}, "anod": {}}
    for load in loads:
        path = directory / f"load_{load}.txt"
        data = read(path, ["time", "ie", "vint", "cath", "anod"])
        for polarity in currents:
            start, end = one_window(data, polarity, path)
            with about(path):
                currents[polarity][load] = figures.phase_current(
                    data["time"], signed(data, polarity), start, end)
    lines = []
    for polarity, by_load in currents.items():
        if not by_load[REFERENCE_LOAD] > 0:
            raise MeasureError(f"{polarity} current at {REFERENCE_LOAD} ohm is "
                               f"{by_load[REFERENCE_LOAD]:.6g} A in its own direction")
        inside, edge, at_10k = range_figures(by_load)
        lines.append(("range_kohm", inside / 1000))
        if edge is not None:
            lines.append(("edge_kohm", edge / 1000))
        if at_10k is not None:
            lines.append(("ierr_10k_pct", at_10k))
        lines.append(("full_scale_ua", by_load[REFERENCE_LOAD] * 1e6))
    return lines


# summaries of the runs

def log_run(log):
    """(command, output folder, wall seconds or None) of a logged signoff sim run."""
    text = log.read_text() if log.is_file() else ""
    command = next((line[2:] for line in text.splitlines() if line.startswith("$ ")), None)
    if command is None:
        fail(f"{log}: no command line")
    out = re.search(r"--out (\S+)", command)
    if out is None:
        fail(f"{log}: the command names no --out folder")
    wall = re.search(r"^wall ([0-9.]+) s", text, flags=re.M)
    return command, ROOT / out.group(1), float(wall.group(1)) if wall else None


def figure_values(post_log, name):
    if not post_log.is_file():
        return []
    return [float(line.split("=", 1)[1]) for line in post_log.read_text().splitlines()
            if line.split("=")[0].strip() == name]


def sample_runs(out, bench):
    runs = {}
    for folder in sorted((out / "spec" / bench).glob("*_sample_*")):
        runs[int(folder.name.rsplit("_", 1)[1])] = folder
    return runs


def spread(logs, paired_with="0.75"):
    print(f"V_INT at 1 kOhm, higher phase, slow_cold; bound {BOUND_V} V on mean + 3 sigma")
    print(f"{'gain':>6} {'runs':>5} {'failed':>6} {'mean V':>8} {'sigma V':>8} "
          f"{'mean+3s V':>9} {'wall s':>7}")
    passing, failures, by_gain = [], 0, {}
    for log in logs:
        command, out, wall = log_run(log)
        gain = re.search(r"variant=(\S+)", command).group(1)
        expected = int(re.search(r"--samples (\d+)", command).group(1))
        runs = sample_runs(out, "mismatch")
        by_seed = {sample: values[0] for sample, folder in runs.items()
                   if len(values := figure_values(folder / "post.log", "vint_v")) == 1}
        by_gain[gain] = by_seed
        values = list(by_seed.values())
        failed = expected - len(values)
        failures += failed
        wall_text = f"{wall:7.0f}" if wall is not None else "    n/a"
        if len(values) < 2:
            print(f"{gain:>6} {len(runs):5d} {failed:6d} {'-':>8} {'-':>8} {'-':>9} {wall_text}")
            continue
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        top = mean + 3 * sigma
        print(f"{gain:>6} {len(runs):5d} {failed:6d} {mean:8.4f} {sigma:8.4f} {top:9.4f} {wall_text}")
        if failed == 0 and top <= BOUND_V:
            passing.append(float(gain))
    if passing:
        print(f"highest gain with every run and mean + 3 sigma at or below {BOUND_V} V: {max(passing):.2f}")
    else:
        print(f"no gain has every run and mean + 3 sigma at or below {BOUND_V} V")

    # the same seed at two gains differs only through the mirror
    base = by_gain.get(paired_with, {})
    for gain, by_seed in by_gain.items():
        shared = sorted(set(base) & set(by_seed))
        if gain == paired_with or len(shared) < 2:
            continue
        change = [1e3 * (by_seed[sample] - base[sample]) for sample in shared]
        print(f"gain {gain} against {paired_with}, seed by seed over {len(shared)} seeds: V_INT "
              f"changes by {statistics.mean(change):+.1f} mV in the mean, "
              f"{statistics.stdev(change):.1f} mV in sigma")
    return 1 if failures else 0


def ranges(logs):
    print(f"full scale within +-{BAND_PCT:g} % of its {REFERENCE_LOAD / 1000:g} kOhm value, "
          "the worse phase of each run")
    print(f"{'gain':>6} {'corner':>10} {'vdd':>4} {'I 3.5k uA':>9} {'err 10k %':>9} "
          f"{'range kOhm':>10} {'edge kOhm':>9}")
    failures = 0
    for log in logs:
        command, out, _ = log_run(log)
        gain = re.search(r"variant=(\S+)", command).group(1)
        folders = sorted((out / "spec" / "range").glob("*"))
        if not folders:
            print(f"{gain:>6} no run folder under {out}")
            failures += 1
        for folder in folders:
            vdd = re.search(r"vdd_([0-9.]+)", folder.name)
            vdd = vdd.group(1) if vdd else "?"
            corner = folder.name.split("_vdd_")[0]
            post = folder / "post.log"
            found = {name: figure_values(post, name) for name in
                     ("range_kohm", "edge_kohm", "ierr_10k_pct", "full_scale_ua")}
            if len(found["range_kohm"]) != 2 or len(found["full_scale_ua"]) != 2:
                print(f"{gain:>6} {corner:>10} {vdd:>4} failed, see {post.relative_to(ROOT)}")
                failures += 1
                continue
            edge = f"{min(found['edge_kohm']):9.2f}" if found["edge_kohm"] else "    above"
            at_10k = (f"{max(found['ierr_10k_pct'], key=abs):9.2f}" if found["ierr_10k_pct"]
                      else "        -")
            print(f"{gain:>6} {corner:>10} {vdd:>4} {min(found['full_scale_ua']):9.2f} {at_10k} "
                  f"{min(found['range_kohm']):10.1f} {edge}")
    return 1 if failures else 0


def compare_draws(runs):
    """Every slot variant draws the same parameters as the first, seed by seed."""
    tables = {}
    for name in GAINS + (IN_PLACE,):
        for sample, folder in sample_runs(runs / f"draws_{name}", "draws").items():
            path = folder / "draws.txt"
            if not path.is_file():
                fail(f"{path} is missing")
            tables.setdefault(sample, {})[name] = dict(
                line.split(" = ") for line in path.read_text().splitlines() if " = " in line)
    if not tables:
        fail(f"no draws runs under {runs}")
    status = 0
    for sample, by_variant in sorted(tables.items()):
        base = by_variant.get(GAINS[0])
        missing = [name for name in GAINS + (IN_PLACE,) if name not in by_variant]
        if base is None or missing:
            print(f"seed {sample}: no draws for {', '.join(missing)}")
            status = 1
            continue
        for name in GAINS[1:]:
            other = by_variant[name]
            differ = sorted(key for key in base.keys() | other.keys() if base.get(key) != other.get(key))
            verdict = "identical" if not differ else f"{len(differ)} differ, first {differ[0]}"
            print(f"seed {sample}: gain {name} against {GAINS[0]}, {len(other)} parameters, {verdict}")
            status |= bool(differ)
        reference = by_variant["1.00"]
        in_place = by_variant[IN_PLACE]
        common = [key for key in reference if key in in_place]
        moved = [key for key in common if reference[key] != in_place[key]]
        blocks = sorted({key.split(".")[2] for key in moved})
        print(f"seed {sample}: NM2 grown in place to 1.00, {len(moved)} of {len(common)} shared "
              f"parameters differ from the tied-off 1.00 (in {', '.join(blocks) or 'none'})")
    return status


def same_runs(runs, logs):
    """vint_v of each draws run against the mismatch run of the same gain and seed."""
    status = 0
    for log in logs:
        command, out, _ = log_run(log)
        gain = re.search(r"variant=(\S+)", command).group(1)
        sweep = sample_runs(out, "mismatch")
        for sample, folder in sample_runs(runs / f"draws_{gain}", "draws").items():
            ours = figure_values(folder / "post.log", "vint_v")
            theirs = figure_values(sweep[sample] / "post.log", "vint_v") if sample in sweep else []
            same = bool(ours) and ours == theirs
            print(f"seed {sample}: gain {gain}, vint_v {ours} in the draws deck, {theirs} in the "
                  f"mismatch bench, {'identical' if same else 'DIFFERENT'}")
            status |= not same
    return status


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("variants")
    command.add_argument("out", type=Path)
    command = commands.add_parser("range")
    command.add_argument("directory", type=Path)
    command.add_argument("--loads", required=True)
    command = commands.add_parser("draws")
    command.add_argument("runs", type=Path)
    command.add_argument("logs", nargs="*", type=Path)
    command = commands.add_parser("waves")
    command.add_argument("product", type=Path)
    command.add_argument("variant", type=Path)
    command = commands.add_parser("spread")
    command.add_argument("logs", nargs="+", type=Path)
    command = commands.add_parser("ranges")
    command.add_argument("logs", nargs="+", type=Path)
    args = parser.parse_args(argv)

    if args.command == "variants":
        write_variants(args.out.resolve())
        return 0
    if args.command == "range":
        try:
            loads = [int(load) for load in args.loads.split(",")]
            lines = post_range(args.directory, loads)
        except (MeasureError, ValueError) as error:
            print(f"range: {error}", file=sys.stderr)
            return 1
        for name, value in lines:
            print(f"{name} = {value:.6g}")
        return 0
    if args.command == "draws":
        return compare_draws(args.runs) | same_runs(args.runs, args.logs)
    if args.command == "waves":
        return same_waves(args.product, args.variant)
    if args.command == "spread":
        return spread(args.logs)
    return ranges(args.logs)


if __name__ == "__main__":
    sys.exit(main())
