#!/usr/bin/env python3
# Review case runs

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from thadl import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = HERE.parents[1] / "build" / "study" / "review"

# corners by the sign-off's names (the fast one by the kit's Liberty name): model section, vdd, temp
CORNERS = {
    "typ_1p20V_25C": ("mos_tt", 1.2, 25),
    "slow_1p08V_125C": ("mos_ss", 1.08, 125),
    "fast_1p32V_m40C": ("mos_ff", 1.32, -40),
}

RUNS = [
    ("case1_select", "typ_1p20V_25C"),
    ("case1_select", "slow_1p08V_125C"),
    ("case2_rings", "fast_1p32V_m40C"),
    ("case2_rings", "typ_1p20V_25C"),
    ("case2_toggle", "fast_1p32V_m40C"),
    ("case2_toggle", "typ_1p20V_25C"),
    ("case4_chain", "typ_1p20V_25C"),
    ("case4_chain", "slow_1p08V_125C"),
]

TOGGLE_PERIODS = [int(period) for period in re.findall(r"^Vc(\d+) ", (HERE / "case2_toggle.cir").read_text(), re.M)]


def say(text):
    print(text, flush=True)


def run_deck(deck, corner):
    folder = BUILD / f"{deck}_{corner}"
    section, vdd, temp = CORNERS[corner]
    corner_text = f".lib cornerMOSlv.lib {section}\n.param vdd={vdd}\n.temp {temp}\n"
    try:
        spice.run(HERE / f"{deck}.cir", folder, {"corner.spice": corner_text})
    except spice.SpiceError as error:
        sys.exit(str(error))
    say(f"  done {deck} {corner}")
    return folder


def measures(folder):
    values = {}
    for line in (folder / "ngspice.log").read_text().splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def waves(path, count):
    columns = [[] for _ in range(count)]
    time = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 2 * count:
            continue
        time.append(float(fields[0]))
        for index in range(count):
            columns[index].append(float(fields[2 * index + 1]))
    return time, columns


def crossings(time, values, level, rising=True):
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def divider(time, clock, output, level, start):
    """Ring period, divider period and whether every divider cycle spans exactly two clock cycles."""
    clock_edges = [t for t in crossings(time, clock, level) if t > start]
    output_edges = [t for t in crossings(time, output, level) if t > start]
    if len(clock_edges) < 4:
        return None, len(clock_edges), None, len(output_edges), False
    ring = (clock_edges[-1] - clock_edges[2]) / (len(clock_edges) - 3)
    if len(output_edges) < 3:
        return ring, len(clock_edges), None, len(output_edges), False
    divided = (output_edges[-1] - output_edges[1]) / (len(output_edges) - 2)
    # Require exactly two clock edges in every divider cycle
    spans = [sum(1 for t in clock_edges if first < t <= second)
             for first, second in zip(output_edges, output_edges[1:])]
    exact = all(span == 2 for span in spans)
    return ring, len(clock_edges), divided, len(output_edges), exact


def case1(folders):
    say("\nCase 1: pdly4 stage 3, select change while A is steady (case1_select)")
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        value = measures(folders[("case1_select", corner)])
        say(f"  {corner}: unit {value['unit'] * 1e12:.1f} ps (rise {value['unit_rise'] * 1e12:.1f}, "
            f"fall {value['unit_fall'] * 1e12:.1f}), branch end {value['branch'] * 1e12:.0f} ps after the stage input, "
            f"S1 at +{value['s_after_edge'] * 1e12:.0f} ps, false low pulse on X {value['pulse'] * 1e12:.0f} ps wide, "
            f"X minimum {value['x_min_early']:.3f} V, control stage X minimum {value['x_min_late']:.3f} V")


def case2(folders):
    say("\nCase 2: rings clocking a dfrbp_1 divider (case2_rings)")
    names = [("tgdly4_1", 0), ("tgdly2_1", 2), ("nand2_1 + 2 inv_1", 4)]
    for corner in ("fast_1p32V_m40C", "typ_1p20V_25C"):
        vdd = CORNERS[corner][1]
        time, columns = waves(folders[("case2_rings", corner)] / "rings.dat", 6)
        for name, index in names:
            ring, ring_edges, divided, divided_edges, exact = divider(
                time, columns[index], columns[index + 1], vdd / 2, 1e-9)
            divided_text = f"{divided * 1e12:.0f} ps" if divided else "none"
            say(f"  {corner} {name}: ring {ring * 1e12:.0f} ps over {ring_edges} rising edges, "
                f"divider {divided_text} over {divided_edges} rising edges, exactly /2: {exact}")

    say("\nCase 2: dfrbp_1 toggle limit with a buf_1-shaped source clock (case2_toggle)")
    for corner in ("fast_1p32V_m40C", "typ_1p20V_25C"):
        vdd = CORNERS[corner][1]
        time, columns = waves(folders[("case2_toggle", corner)] / "toggle.dat", 2 * len(TOGGLE_PERIODS))
        results = []
        for number, period in enumerate(TOGGLE_PERIODS):
            clock, output = columns[2 * number], columns[2 * number + 1]
            _, clock_edges, _, divided_edges, exact = divider(time, clock, output, vdd / 2, 1e-9)
            settled = [value for t, value in zip(time, clock) if t > 1e-9]
            results.append((period, exact, clock_edges, divided_edges))
            say(f"  {corner} {period} ps: clock {min(settled):.2f} to {max(settled):.2f} V, "
                f"clock edges {clock_edges}, divider edges {divided_edges}, exactly /2: {exact}")
        passing = [period for period, exact, _, _ in results if exact]
        failing = [period for period, exact, _, _ in results if not exact]
        say(f"  {corner}: shortest period divided exactly {min(passing) if passing else 'none'} ps, "
            f"longest period that fails {max(failing) if failing else 'none'} ps")


def case4(folders):
    say("\nCase 4: 24-unit chain with 1 ns pulses (case4_chain)")
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        folder = folders[("case4_chain", corner)]
        value = measures(folder)
        vdd = CORNERS[corner][1]
        time, (line_in, line_out) = waves(folder / "chain.dat", 2)
        edges_in = len(crossings(time, line_in, vdd / 2))
        edges_out = len(crossings(time, line_out, vdd / 2))
        delay = (value["delay_rise"] + value["delay_fall"]) / 2
        middle = (value["t_out_rise"] + value["t_out_fall"]) / 2
        level = min(line_out[index] for index, t in enumerate(time) if abs(t - middle) < 0.2e-9)
        say(f"  {corner}: delay {delay * 1e9:.2f} ns (rise {value['delay_rise'] * 1e9:.2f}, fall {value['delay_fall'] * 1e9:.2f}), "
            f"1 ns pulse leaves {value['width_out'] * 1e9:.2f} ns wide, at least {level:.2f} V in its middle 0.4 ns, "
            f"rising edges in {edges_in}, out {edges_out}")

    say("\nCase 4: Verilog delay models in Icarus Verilog (delay_model.v, delay_model_tb.v)")
    folder = BUILD / "verilog"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()[0]
    say(f"  {version}")
    # Compile with specify blocks, then run with and without pulse plusargs
    subprocess.run(["iverilog", "-Wall", "-gspecify", "-o", "tb.vvp",
                    str(HERE / "delay_model.v"), str(HERE / "delay_model_tb.v")], cwd=folder, check=True)
    for plusargs in ([], ["+pulse_r/0", "+pulse_e/0"]):
        say(f"  vvp {' '.join(plusargs) or '(no plusargs)'}")
        output = subprocess.run(["vvp", "-n", "tb.vvp", *plusargs], cwd=folder,
                                capture_output=True, text=True, check=True).stdout
        for line in output.splitlines():
            if "$finish" not in line:
                say(f"    {line}")


def main():
    try:
        spice.kit_root()
    except spice.SpiceError as error:
        sys.exit(str(error))
    BUILD.mkdir(parents=True, exist_ok=True)
    say(f"Running {len(RUNS)} ngspice decks, 3 at a time, in {BUILD}")
    # Keep to three cores
    with ThreadPoolExecutor(max_workers=3) as pool:
        folders = dict(zip(RUNS, pool.map(lambda run: run_deck(*run), RUNS)))
    case1(folders)
    case2(folders)
    case4(folders)


if __name__ == "__main__":
    main()
