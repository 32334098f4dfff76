"""Logic bench of the calibration search"""

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path.cwd()
START_CODE = 7
TONE_MARGIN_LSB = 7
TRIM_BITS = 6
PERIOD = 50e-9
FIRST_EDGE = 10.25e-9
SAMPLE_AFTER_EDGE = 10e-9
WINDOW_CLOCKS = 45
LOW_CLOCKS = 6
SYNC_CLOCKS = 3
LSB = 0.28e-3
TONE = 0.5
MARGIN_V = 50e-6
MARGIN_SHARE = 0.05

# Flat divider, so the S11-minimum shift walks the detector peak over every code
CARD = ".model ampcal_fit ampcal_model xd1=0 xd2=0 xd3=0 xd4=0"

SIGNALS = ["dclk", "drst", "dcal", "dext0", "dext1", "dext2", "dext3", "dc0", "dc1", "dc2", "dc3", "ddone",
           "dcalok", "dtake", "dstrobe", "dden", "dcen", "dquiet", "dtr0", "dtr1", "dtr2", "dtr3", "dtr4", "dtr5"]


class BenchError(RuntimeError):
    pass


# Reference of the specified search

def sar_trim(threshold, lsb, bits=TRIM_BITS):
    """Trim code that the successive approximation settles on: the highest code whose threshold is below zero."""
    below = [code for code in range(2 ** bits) if threshold + lsb * (code - 2 ** (bits - 1)) < 0]
    return max(below) if below else 0


def residual(threshold, lsb, code, bits=TRIM_BITS):
    """Comparator threshold left at a trim code (V)."""
    return threshold + lsb * (code - 2 ** (bits - 1))


@dataclasses.dataclass
class Search:
    trim: int
    tone_ok: bool
    steps: list
    final: int
    done_clock: int


def reference_search(levels, quiet, threshold, lsb, start=START_CODE, margin_v=MARGIN_V, share=MARGIN_SHARE):
    """Expected trim, tone check and hill-climb for settled detector levels per code.

    A step wins when the challenger exceeds the held level by more than the residual threshold, and a loss
    or a tie ends that direction. A decision closer to its boundary than the margin raises BenchError,
    because the bench could not tell a logic fault from settling."""
    if len(levels) != 16:
        raise BenchError(f"expected 16 detector levels, got {len(levels)}")
    trim = sar_trim(threshold, lsb)
    theta = abs(residual(threshold, lsb, trim))
    tone_trim = min(trim + TONE_MARGIN_LSB, 2 ** TRIM_BITS - 1)
    tone_theta = abs(residual(threshold, lsb, tone_trim))

    def decide(difference, band, what):
        if abs(abs(difference) - band) < margin_v + share * abs(difference):
            raise BenchError(f"{what}: difference {difference * 1e3:.4f} mV too close to the "
                             f"{band * 1e3:.4f} mV decision boundary")
        return difference > band

    if not decide(levels[start] - quiet, tone_theta, "tone check"):
        return Search(trim, False, [], start, 13)

    best, up, won, trial = start, True, False, start + 1
    steps = []
    while True:
        win = decide(levels[trial] - levels[best], theta, f"code {trial} against {best}")
        steps.append((trial, win))
        if win:
            best, won = trial, True
            if up and trial != 15:
                trial += 1
            elif not up and trial != 0:
                trial -= 1
            else:
                break
        elif up and not won and best != 0:
            up, trial = False, best - 1
        else:
            break
    return Search(trim, True, steps, best, 16 + 3 * len(steps))


def expected_clocks(search, event, code_ext, clocks=WINDOW_CLOCKS):
    """Outputs sampled after each rising edge 0..clocks, edge 1 being the first after the event."""
    rows = []
    tone_trim = min(search.trim + TONE_MARGIN_LSB, 2 ** TRIM_BITS - 1)
    wins = {16 + 3 * index + 3 for index, (_, win) in enumerate(search.steps) if win}
    for clock in range(clocks + 1):
        done = clock >= search.done_clock
        if clock < 3:
            code = 15 if event == "reset" or clock == 2 else code_ext
        elif done:
            code = search.final
        elif clock >= 16:
            code = search.steps[(clock - 16) // 3][0]
        else:
            code = START_CODE
        if event == "enable" and clock == 0:
            enabled = False
        else:
            enabled = not done
        row = {"code": code, "done": int(done), "calok": int(done and search.tone_ok), "take": int(clock in wins),
               "den": int(enabled), "cen": int(enabled), "quiet": int(10 <= clock < 13)}
        if clock >= 9:
            row["trim"] = tone_trim if 10 <= clock < 13 else search.trim
        rows.append(row)
    return rows


# Readers

def parse_vcd(text):
    """Value changes of a VCD file: name -> list of (time in s, value)."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise BenchError("VCD has no timescale")
    unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]] * int(scale[1])
    head, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise BenchError("VCD has no $enddefinitions")
    names = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", head):
        names[code] = name
    if not names:
        raise BenchError("VCD declares no signal")
    changes = {name: [] for name in names.values()}
    time = None
    for word in body.split()[1:]:
        if word in ("$end", "$dumpvars"):
            continue
        if word.startswith("#"):
            try:
                time = int(word[1:]) * unit
            except ValueError:
                raise BenchError(f"VCD time {word!r} is not a number") from None
        elif word[0] in "01xzXZ" and word[1:] in names:
            changes[names[word[1:]]].append((0.0 if time is None else time, word[0].lower()))
        else:
            raise BenchError(f"unread VCD word {word!r}")
    return changes


def value_at(changes, time):
    """Last value at or before a time."""
    value = None
    for when, level in changes:
        if when > time:
            break
        value = level
    if value is None:
        raise BenchError(f"no value before {time * 1e9:.1f} ns")
    return value


def rising_edges(changes, after):
    """Times of the rises after a time."""
    edges = []
    previous = None
    for when, level in changes:
        if previous == "0" and level == "1" and when > after:
            edges.append(when)
        previous = level
    return edges


def bus_at(trace, prefix, width, time):
    """Value of a bus whose bits are named prefix0 upward."""
    value = 0
    for bit in range(width):
        level = value_at(trace[f"{prefix}{bit}"], time)
        if level not in "01":
            raise BenchError(f"{prefix}{bit} is {level} at {time * 1e9:.1f} ns")
        value |= int(level) << bit
    return value


def sample_clocks(trace, event_time, clocks=WINDOW_CLOCKS):
    """Outputs after each rising clock edge from the event on; clock 0 is sampled just after the event."""
    edges = rising_edges(trace["dclk"], event_time)
    if len(edges) < clocks:
        raise BenchError(f"only {len(edges)} clock edges after {event_time * 1e9:.1f} ns")
    times = [event_time + 2e-9] + [edge + SAMPLE_AFTER_EDGE for edge in edges[:clocks]]
    rows = []
    for time in times:
        row = {"code": bus_at(trace, "dc", 4, time), "trim": bus_at(trace, "dtr", TRIM_BITS, time),
               "ext": bus_at(trace, "dext", 4, time)}
        for name, signal in (("done", "ddone"), ("calok", "dcalok"), ("take", "dtake"), ("den", "dden"),
                             ("cen", "dcen"), ("quiet", "dquiet")):
            level = value_at(trace[signal], time)
            if level not in "01":
                raise BenchError(f"{signal} is {level} at {time * 1e9:.1f} ns")
            row[name] = int(level)
        rows.append(row)
    return rows


def compare_clocks(expected, sampled, first=0):
    """Mismatches as (signal, clock, expected, seen), one per signal at its first wrong clock."""
    misses = {}
    for clock in range(first, len(expected)):
        for name, value in expected[clock].items():
            if sampled[clock][name] != value and name not in misses:
                misses[name] = (name, clock, value, sampled[clock][name])
    return list(misses.values())


# Decks

LEVELS_DECK = """AMPCAL logic bench: detector levels of the model per code
.include {loop}
{card}
.options num_threads=1
rport port 0 50
vtone tone 0 {tone}
vshift shift 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
von on 0 1
vquiet quiet 0 0
nlevel port out b0 b1 b2 b3 on quiet tone shift level ampcal_fit {instance}

.control
pre_osdi {osdi}
{sweeps}
alter vquiet dc = 1
op
echo "quiet $&v(level)"
.endc
.end
"""

SWEEP = """alter vtone dc = {tone}
alter vshift dc = {shift}
let code = 0
while code lt 16
  let bit = code - 2 * floor(code / 2)
  alter vb0 dc = $&bit
  let bit = floor(code / 2) - 2 * floor(code / 4)
  alter vb1 dc = $&bit
  let bit = floor(code / 4) - 2 * floor(code / 8)
  alter vb2 dc = $&bit
  let bit = floor(code / 8)
  alter vb3 dc = $&bit
  op
  echo "level {index} $&code $&v(level)"
  destroy
  let code = code + 1
end
"""

CASE_DECK = """AMPCAL logic bench: {name}
.include {loop}
{card}
.param vdd={vdd}
.options num_threads=1

* Clock with 0.5 ns edges, rising edges at 10.25 ns plus a multiple of 50 ns
vclk clk 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
vrst rst 0 pwl({rst})
vcal cal 0 pwl({cal})
{ext_sources}
xloop clk rst cal ext0 ext1 ext2 ext3 code0 code1 code2 code3 done calok det ha hb cmp model_loop
+ tone={tone} shift={shift} threshold={threshold} lsb={lsb} noise=0

.control
pre_osdi {osdi}
save v(det) v(ha) v(hb)
tran 0.2n {stop}
eprvcd {nodes} > {vcd}
wrdata {waves} v(det) v(ha) v(hb)
.endc
.end
"""

VDD = 1.2


def pwl(points):
    """PWL text with 0.5 ns edges from (time, level) steps."""
    text = ["0", f"{points[0][1] * VDD:g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new != level:
            text += [f"{time:.4e}", f"{level * VDD:g}", f"{time + 0.5e-9:.4e}", f"{new * VDD:g}"]
            level = new
    return " ".join(text)


def mid_cycle(clock):
    """Time between rising edges, 25 ns after edge number clock."""
    return FIRST_EDGE + clock * PERIOD + PERIOD / 2


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {name} (exit code {result.returncode}):\n{tail}")
    return text


def parse_levels(text, tables):
    """Detector level per code for each requested table, and the quiet level."""
    levels = [[None] * 16 for _ in range(tables)]
    for index, code, value in re.findall(r"^level (\d+) (\d+) (\S+)$", text, re.M):
        levels[int(index)][int(code)] = float(value)
    quiet = re.findall(r"^quiet (\S+)$", text, re.M)
    if len(quiet) != 1 or any(value is None for table in levels for value in table):
        raise BenchError("the level deck did not print every level")
    return levels, float(quiet[0])


# Runs

@dataclasses.dataclass
class Window:
    kind: str
    event: str
    time: float
    clocks: int
    ext: int


@dataclasses.dataclass
class Run:
    name: str
    shift: float
    threshold: float
    tone: float
    steps: list
    ext: int = 0
    levels: list = None
    quiet: float = None


def timeline(run):
    """Input waveforms and check windows of a run.

    Steps: ("calibrate", "reset" or "enable"), ("idle", codes, clocks per code), ("abort", clocks).
    Reset is released between edges 3 and 4, and every later input change falls between two edges."""
    starts_enabled = run.steps[0] == ("calibrate", "reset")
    rst = [(0.0, 0), (mid_cycle(3), 1)]
    cal = [(0.0, int(starts_enabled))]
    ext = [(0.0, run.ext)]
    windows = []
    clock = 3
    enabled = starts_enabled
    for step in run.steps:
        kind = step[0]
        if kind == "calibrate":
            if step[1] == "enable":
                cal.append((mid_cycle(clock), 1))
            windows.append(Window("calibrate", step[1], mid_cycle(clock), WINDOW_CLOCKS, ext[-1][1]))
            clock += WINDOW_CLOCKS + 1
            enabled = True
        elif kind == "abort":
            cal.append((mid_cycle(clock), 1))
            windows.append(Window("abort", "enable", mid_cycle(clock), step[1], ext[-1][1]))
            clock += step[1]
            enabled = True
        elif kind == "idle":
            codes, each = step[1], step[2]
            event = "enable" if enabled else "reset"
            if enabled:
                cal.append((mid_cycle(clock), 0))
            for index, code in enumerate(codes):
                ext.append((mid_cycle(clock + index * each) + 5e-9, code))
            length = max(len(codes) * each, LOW_CLOCKS)
            windows.append(Window("idle", event, mid_cycle(clock), length, None))
            clock += length
            enabled = False
        else:
            raise BenchError(f"unknown step {kind}")
    stop = mid_cycle(clock + 2)
    bits = [[(time, (code >> bit) & 1) for time, code in ext] for bit in range(4)]
    return rst, cal, bits, windows, stop


def case_deck(run, loop, osdi):
    rst, cal, bits, windows, stop = timeline(run)
    ext_sources = "\n".join(f"vext{bit} ext{bit} 0 pwl({pwl(points)})" for bit, points in enumerate(bits))
    nodes = " ".join(f"xloop.{name}" for name in SIGNALS)
    deck = CASE_DECK.format(name=run.name, loop=loop, card=CARD, vdd=VDD, rst=pwl(rst), cal=pwl(cal),
                            ext_sources=ext_sources, tone=f"{run.tone:.6g}", shift=f"{run.shift:.6g}",
                            threshold=f"{run.threshold:.6g}", lsb=f"{LSB:.6g}", osdi=osdi, stop=f"{stop:.4e}",
                            nodes=nodes, vcd=f"{run.name}.vcd", waves=f"{run.name}.txt")
    return deck, windows


def check_run(run, trace):
    """Failed checks of a run, and the clocks and enable lead of its calibrations."""
    failures = []
    clocks = []
    leads = []
    for window in timeline(run)[3]:
        label = f"{run.name} {window.kind} from {window.event} at {window.time * 1e9:.0f} ns"
        sampled = sample_clocks(trace, window.time, window.clocks)
        if window.kind == "idle":
            expected = [{"done": 0, "calok": 0, "take": 0, "den": 0, "cen": 0, "quiet": 0,
                         "code": row["ext"]} for row in sampled]
            misses = compare_clocks(expected, sampled, first=SYNC_CLOCKS)
        else:
            search = reference_search(run.levels, run.quiet, run.threshold, LSB)
            expected = expected_clocks(search, window.event, window.ext, window.clocks)
            misses = compare_clocks(expected, sampled)
            if window.kind == "calibrate":
                finished = [index for index, row in enumerate(sampled) if row["done"]]
                clocks.append(finished[0] if finished else window.clocks + 1)
            if window.event == "enable":
                enable = rising_edges(trace["dden"], window.time)
                strobe = rising_edges(trace["dstrobe"], enable[0]) if enable else []
                if strobe:
                    leads.append(strobe[0] - enable[0])
                else:
                    misses.append(("den and strobe", 0, "a rise", "none"))
        if misses:
            for name, clock, want, seen in misses:
                failures.append(f"{label}: {name} at clock {clock} is {seen}, expected {want}")
            print(f"FAIL {label}: {len(misses)} signals differ", flush=True)
        elif window.kind == "calibrate":
            print(f"pass {label}: code {sampled[-1]['code']}, CAL_OK {sampled[-1]['calok']}, "
                  f"DONE after {clocks[-1]} clocks", flush=True)
        else:
            print(f"pass {label}", flush=True)
    return failures, clocks, leads


# Cases

def peak_shift(table, code):
    """Shift that centres the detector peak on a code, from levels over a grid of shifts."""
    best = None
    for shift, levels in table:
        if max(range(16), key=lambda index: levels[index]) != code:
            continue
        neighbours = [levels[index] for index in (code - 1, code + 1) if 0 <= index < 16]
        margin = levels[code] - max(neighbours)
        if best is None or margin > best[1]:
            best = (shift, margin)
    if best is None:
        raise BenchError(f"no shift of the grid puts the detector peak on code {code}")
    return best[0]


def tie_threshold(steps):
    """Residual threshold between two steps of a climb, after at least two wins, where the steps differ most."""
    pairs = [(steps[index] - steps[index + 1]) / steps[index] for index in range(1, len(steps) - 1)]
    index = 1 + max(range(len(pairs)), key=lambda item: pairs[item])
    return (steps[index] * steps[index + 1]) ** 0.5


def make_runs(table, quiet):
    """Every run of the bench, with the levels that its reference needs at the bench tone."""
    shifts = {code: peak_shift(table, code) for code in range(16)}
    levels = dict(table)
    threshold = 0.1e-3
    runs = []

    # Detector peak on every code, from reset release and from a later rise of CAL_EN
    for code in range(16):
        ext = (code + 5) % 16
        steps = [("calibrate", "reset"), ("idle", [ext], LOW_CLOCKS), ("calibrate", "enable")]
        runs.append(Run(f"peak_{code}", shifts[code], threshold, TONE, steps, ext))

    # CAL_EN low at reset release, CODE_EXT through every code, a fall mid-search, then a whole search
    walk = [("idle", list(range(16)), 2), ("abort", 25), ("idle", [9, 4], 3), ("calibrate", "enable")]
    runs.append(Run("enable_sequence", shifts[0], threshold, TONE, walk, 12))

    # Ties: a residual threshold beyond the trim range, above the step at the peak
    steps = [("calibrate", "reset"), ("idle", [2], LOW_CLOCKS), ("calibrate", "enable")]
    runs.append(Run("tie_both", shifts[START_CODE], 12e-3, TONE, steps, 2))

    # Ties after wins, upward and downward: the residual threshold between two steps of the climb
    up = levels[shifts[12]]
    runs.append(Run("tie_up", shifts[12], tie_threshold([up[code + 1] - up[code] for code in range(START_CODE, 12)])
                    + 32 * LSB, TONE, steps, 2))
    down = levels[shifts[2]]
    runs.append(Run("tie_down", shifts[2], -tie_threshold([down[code - 1] - down[code]
                                                           for code in range(START_CODE, 2, -1)])
                    - 31 * LSB, TONE, steps, 2))

    # Tone check: no tone, a tone below the margin, and one above it
    tone_theta = abs(residual(threshold, LSB, min(sar_trim(threshold, LSB) + TONE_MARGIN_LSB, 63)))
    slope = (levels[shifts[START_CODE]][START_CODE] - quiet) / TONE
    runs.append(Run("tone_off", shifts[START_CODE], threshold, 0.0, steps, 2))
    runs.append(Run("tone_weak", shifts[START_CODE], threshold, 0.5 * tone_theta / slope, steps, 2))
    runs.append(Run("tone_near", shifts[START_CODE], threshold, 2.0 * tone_theta / slope, steps, 2))
    return runs


def summary(unknowns, failures, clocks, leads):
    """Figures of the bench: the longest calibration and the shortest lead of the enable before a strobe."""
    if not clocks or not leads:
        raise BenchError("no calibration was checked")
    return {"reset_unknowns": unknowns, "failures": len(failures), "longest_clocks": max(clocks),
            "enable_lead_ns": f"{min(leads) * 1e9:.1f}"}


# Reset test in Icarus

def parse_reset(text):
    """Unknown output bits after reset, from the reset testbench's summary line."""
    found = re.findall(r"^reset_unknowns (\d+) cases (\d+) checks (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError("the reset testbench printed no summary")
    unknowns, cases, checks = (int(value) for value in found[0])
    if cases == 0 or checks < cases:
        raise BenchError(f"the reset testbench checked {checks} times over {cases} cases")
    return unknowns


def reset_test(folder):
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                               str(ROOT / "logic/cal_search.sv"), str(ROOT / "bench/logic/reset_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed with exit code {result.returncode}")
    for line in result.stdout.splitlines()[:25]:
        print(f"  {line}")
    return parse_reset(result.stdout)


def model_instance(loop_text):
    """Instance parameters of the model inside the loop, so the levels come from the same model."""
    found = re.findall(r"^n\S*\s.*?\sampcal_fit\b(.*)$", loop_text, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"expected one ampcal_fit instance in the model loop, found {len(found)}")
    return found[0].strip()


def levels_deck(pairs, loop, osdi, instance):
    sweeps = "\n".join(SWEEP.format(tone=f"{tone:.6g}", shift=f"{shift:.6g}", index=index)
                        for index, (tone, shift) in enumerate(pairs))
    return LEVELS_DECK.format(loop=loop, card=CARD, tone=TONE, osdi=osdi, sweeps=sweeps, instance=instance)


def simulate(run, loop, osdi, folder):
    deck, _ = case_deck(run, loop, osdi)
    run_ngspice(deck, folder, run.name)
    vcd = folder / f"{run.name}.vcd"
    if not vcd.is_file():
        raise BenchError(f"{run.name} wrote no VCD")
    trace = parse_vcd(vcd.read_text())
    missing = [name for name in SIGNALS if f"xloop.{name}" not in trace]
    if missing:
        raise BenchError(f"{run.name}: the VCD lacks {missing}")
    return {name: trace[f"xloop.{name}"] for name in SIGNALS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR/logic, else build/logic_bench)")
    parser.add_argument("--only", nargs="*", help="run only these cases of the model loop")
    args = parser.parse_args()

    for tool in ("ngspice", "openvaf", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for needed in ("build/logic/cal_search_cosim.so", "spice/model_loop.spice", "model/ampcal.va",
                   "logic/cal_search.sv", "bench/logic/reset_tb.sv"):
        if not (ROOT / needed).is_file():
            raise BenchError(f"missing file: {needed}")
    if args.work:
        folder = pathlib.Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    else:
        folder = ROOT / "build/logic_bench"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Reset test of the logic alone
    print("reset test in Icarus: every input combination while RST_N is low, then two calibrations", flush=True)
    unknowns = reset_test(folder)

    # Model, and the loop with the project root filled in
    osdi = folder / "ampcal.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model/ampcal.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {compiled.stdout[-400:]}{compiled.stderr[-400:]}")
    loop = folder / "model_loop.spice"
    loop_text = (ROOT / "spice/model_loop.spice").read_text()
    instance = model_instance(loop_text)
    loop.write_text(loop_text.replace("$ROOT", str(ROOT)))

    # Detector levels over a grid of shifts, to place the peak on every code
    print("detector levels of the model over the S11-minimum shift", flush=True)
    grid = [-500 + 5 * index for index in range(121)]
    deck = levels_deck([(TONE, shift) for shift in grid], loop.name, osdi.name, instance)
    text = run_ngspice(deck, folder, "levels_grid")
    tables, quiet = parse_levels(text, len(grid))
    runs = make_runs(list(zip(grid, tables)), quiet)
    if args.only:
        runs = [run for run in runs if run.name in args.only]

    # Levels of every run at its own tone and shift, for the reference search
    text = run_ngspice(levels_deck([(run.tone, run.shift) for run in runs], loop.name, osdi.name, instance), folder,
                       "levels_runs")
    tables, quiet = parse_levels(text, len(runs))
    for run, table in zip(runs, tables):
        run.levels, run.quiet = table, quiet
        peak = max(range(16), key=lambda code: table[code])
        where = f"detector peak on code {peak}" if table[peak] - min(table) > 1e-9 else "detector level flat"
        print(f"{run.name}: shift {run.shift:g} fF, tone {run.tone:.4g} V, threshold {run.threshold * 1e3:.3f} mV, "
              f"{where}", flush=True)

    # Searches of the model loop, two ngspice runs at a time
    failures, clocks, leads = [], [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        traces = list(pool.map(lambda run: simulate(run, loop.name, osdi.name, folder), runs))
    for run, trace in zip(runs, traces):
        found, run_clocks, run_leads = check_run(run, trace)
        failures += found
        clocks += run_clocks
        leads += run_leads
    for failure in failures:
        print(f"  {failure}")
    for name, value in summary(unknowns, failures, clocks, leads).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}")
        sys.exit(1)
