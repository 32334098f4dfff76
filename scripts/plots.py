#!/usr/bin/env python3
"""Datasheet curves from signoff sim runs."""
import argparse
import math
import pathlib
import re
import sys

CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CLOCK_PERIOD = 50e-9
NUMBER = r"([-+0-9.eE]+|nan|-?inf)"
CODE_LINE = re.compile(r"^code (\d+) s11_db " + NUMBER + r" gain_db " + NUMBER + r" nf_db " + NUMBER + r"\b")
SWEEP_LINE = re.compile(r"^freq_ghz " + NUMBER + r" gain_db " + NUMBER + r" nf_db " + NUMBER + r" s11_db " + NUMBER + r"\s*$")
SWEEP_CODE = re.compile(r"^sweep_code = (\d+)\s*$")
TRACE_COLUMNS = ["v(rst_n)", "v(done)", "v(code0)", "v(code1)", "v(code2)", "v(code3)",
                 "v(xdut.det)", "v(xdut.xanalog.ha)", "v(xdut.xanalog.hb)"]


class InputError(Exception):
    pass


def number(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise InputError(f"{where}: value {text} is not finite")
    return value


def read_codes(text, where="log"):
    """S11, gain and NF per code from the ac bench's code lines."""
    codes = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        if code in codes:
            raise InputError(f"{where}: code {code} is printed twice")
        codes[code] = tuple(number(match.group(index), where) for index in (2, 3, 4))
    missing = [code for code in range(16) if code not in codes]
    if missing:
        raise InputError(f"{where}: no line for codes {missing}")
    return [codes[code] for code in range(16)]


def read_sweep(text, where="log"):
    """Sweep code and rows of (GHz, gain dB, NF dB, S11 dB) from the ac_sweep deck."""
    rows, code = [], None
    for line in text.splitlines():
        line = line.strip()
        found = SWEEP_CODE.match(line)
        if found:
            code = int(found.group(1))
            continue
        found = SWEEP_LINE.match(line)
        if found:
            rows.append(tuple(number(found.group(index), where) for index in range(1, 5)))
        elif line.startswith("freq_ghz"):
            raise InputError(f"{where}: unreadable sweep line: {line}")
    if code is None:
        raise InputError(f"{where}: no sweep_code line")
    if len(rows) < 2:
        raise InputError(f"{where}: {len(rows)} sweep lines")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise InputError(f"{where}: frequencies do not rise")
    return code, rows


def read_trace(text, where="trace"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{where}: empty")
    names = lines[0]
    missing = [name for name in ["time"] + TRACE_COLUMNS if name not in names]
    if missing:
        raise InputError(f"{where}: no column {missing}")
    columns = {name: [] for name in names}
    for number_of_line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise InputError(f"{where}: line {number_of_line} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            try:
                columns[name].append(number(field, where))
            except ValueError:
                raise InputError(f"{where}: line {number_of_line}: {field} is not a number")
    if len(columns["time"]) < 2:
        raise InputError(f"{where}: fewer than two points")
    return columns


def best_code(codes):
    """Code of the lowest S11."""
    return min(range(len(codes)), key=lambda code: codes[code][0])


def nearest_row(rows, frequency):
    """Sweep row nearest to a frequency in GHz."""
    return min(rows, key=lambda row: abs(row[0] - frequency))


def rising_edge(times, values, threshold):
    """First time the signal rises through threshold, interpolated."""
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            step = values[index] - values[index - 1]
            return times[index - 1] + (threshold - values[index - 1]) / step * (times[index] - times[index - 1])
    raise InputError("no rising edge")


def calibration_trace(columns):
    """Clocks from reset release, detector and held levels and the code."""
    times = columns["time"]
    reset = columns["v(rst_n)"]
    half = max(reset) / 2
    release = rising_edge(times, reset, half)
    done = rising_edge(times, columns["v(done)"], half)
    clocks = [(time - release) / CLOCK_PERIOD for time in times]
    code = [sum(2 ** bit for bit in range(4) if columns[f"v(code{bit})"][index] > half)
            for index in range(len(times))]
    return {"clocks": clocks, "done": (done - release) / CLOCK_PERIOD, "det": columns["v(xdut.det)"], "ha": columns["v(xdut.xanalog.ha)"],
            "hb": columns["v(xdut.xanalog.hb)"], "code": code}


def search_start(trace):
    """A clock before the first search step, the code's second change after reset release."""
    changes = [clock for before, after, clock in zip(trace["code"], trace["code"][1:], trace["clocks"][1:])
               if after != before and clock > 0]
    if len(changes) < 2:
        return trace["done"] - 12
    return changes[1] - 1


def runs_of(run_folders, bench, name):
    """(corner, file) for every corner run of bench under the signoff sim output folders."""
    found = []
    for folder in run_folders:
        paths = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/{name}"))
        if not paths:
            raise InputError(f"{folder}: no spec/{bench}/*/{name}")
        found += [(path.parent.name, path) for path in paths]
    rank = {corner: index for index, corner in enumerate(CORNER_ORDER)}
    return sorted(found, key=lambda item: (rank.get(item[0].split("_trace")[0], len(rank)), item[0]))


def figure(rows, height, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    fig, axes = plt.subplots(rows, 1, figsize=(5.6, height), sharex=sharex, squeeze=False)
    return plt, fig, [axis[0] for axis in axes]


def save(plt, fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)
    print(f"wrote {out} ({pathlib.Path(out).stat().st_size // 1024} kB)")


def plot_s11(run_folders, out):
    # Read every corner's code lines
    data = []
    for corner, path in runs_of(run_folders, "ac", "run.log"):
        codes = read_codes(path.read_text(), str(path))
        best = best_code(codes)
        print(f"{corner}: S11 minimum {codes[best][0]:.1f} dB at code {best} ({path})")
        data.append((corner, codes, best))

    # Draw a line per corner and circle its minimum
    plt, fig, (axis,) = figure(1, 3.0)
    for corner, codes, best in data:
        line, = axis.plot(range(16), [row[0] for row in codes], marker=".", label=corner)
        axis.plot([best], [codes[best][0]], marker="o", fillstyle="none", color=line.get_color())
    axis.set_xlabel("bank code")
    axis.set_ylabel("S11 at 2.44 GHz (dB)")
    axis.set_xticks(range(16))
    axis.grid(alpha=0.3)
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 4)
    axis.legend(ncol=5, loc="upper center", frameon=False)
    save(plt, fig, out)


def plot_gain_nf(run_folders, out):
    # Read every corner's sweep
    data = []
    for corner, path in runs_of(run_folders, "ac_sweep", "run.log"):
        code, rows = read_sweep(path.read_text(), str(path))
        at = nearest_row(rows, 2.44)
        print(f"{corner}: code {code}, at {at[0]:.3f} GHz gain {at[1]:.2f} dB, NF {at[2]:.2f} dB, "
              f"S11 {at[3]:.1f} dB ({path})")
        data.append((corner, code, rows))

    # Draw gain, NF and S11 in three panels
    plt, fig, axes = figure(3, 5.4)
    for corner, code, rows in data:
        frequencies = [row[0] for row in rows]
        for axis, column in zip(axes, (1, 2, 3)):
            axis.plot(frequencies, [row[column] for row in rows], label=f"{corner} (code {code})")
    for axis, label in zip(axes, ("gain (dB)", "NF (dB)", "S11 (dB)")):
        axis.set_ylabel(label)
        axis.axvline(2.44, color="grey", linewidth=0.6)
        axis.grid(alpha=0.3)
    axes[1].legend(ncol=3, loc="upper center", frameon=False)
    axes[-1].set_xlabel("frequency (GHz)")
    save(plt, fig, out)


def plot_trace(run_folders, out):
    found = runs_of(run_folders, "calibration", "calibration_trace.txt")
    if len(found) != 1:
        raise InputError(f"{len(found)} calibration traces, one expected")
    corner, path = found[0]
    trace = calibration_trace(read_trace(path.read_text(), str(path)))
    print(f"{corner}: {len(trace['clocks'])} points to {trace['clocks'][-1]:.1f} clocks, DONE at "
          f"{trace['done']:.1f} clocks, final code {trace['code'][-1]} ({path})")

    # Thin the points from two clocks before reset release on
    plt, fig, (levels, search, codes) = figure(3, 5.6, sharex=False)
    start = next(index for index, clock in enumerate(trace["clocks"]) if clock >= -2)
    stride = max(1, (len(trace["clocks"]) - start) // 4000)
    clocks = trace["clocks"][start::stride]

    # Draw the levels, the search enlarged from a clock before its first step to DONE, and the code
    first = search_start(trace)
    window = [index for index, clock in enumerate(clocks) if first <= clock <= trace["done"]]
    if not window:
        raise InputError("no points between the first search step and DONE")
    for key, label in (("det", "DET"), ("ha", "HA"), ("hb", "HB")):
        values = trace[key][start::stride]
        levels.plot(clocks, values, label=label, linewidth=0.8)
        search.plot(clocks, [value * 1e3 for value in values], label=label, linewidth=0.8)
    inside = [trace[key][start::stride][index] * 1e3 for key in ("det", "ha", "hb") for index in window]
    search.set_ylim(min(inside) - 0.5, max(inside) + 0.5)
    search.set_xlim(first - 0.5, trace["done"] + 0.5)
    levels.set_ylabel("level (V)")
    search.set_ylabel("level (mV)")
    levels.legend(ncol=3, loc="upper right", frameon=False)
    codes.step(clocks, trace["code"][start::stride], where="post")
    codes.set_ylabel("code")
    codes.set_yticks(range(0, 16, 2))
    codes.set_xlabel("clocks from reset release (50 ns)")
    codes.set_xlim(levels.get_xlim())
    for axis in (levels, search, codes):
        axis.axvline(trace["done"], color="grey", linewidth=0.6)
        axis.grid(alpha=0.3)
    save(plt, fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["s11", "gain_nf", "trace"])
    parser.add_argument("out")
    parser.add_argument("runs", nargs="+", help="signoff sim --out folders")
    args = parser.parse_args(argv)
    plot = {"s11": plot_s11, "gain_nf": plot_gain_nf, "trace": plot_trace}[args.kind]
    try:
        plot(args.runs, args.out)
    except InputError as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
