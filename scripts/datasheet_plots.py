#!/usr/bin/env python3
"""datasheet_plots.py: the datasheet's main curves as small PNGs, drawn from the benches' own tables.

    datasheet_plots.py RUNS DOC [--sweep CSV]   every plot, from the runs under RUNS, into DOC
    datasheet_plots.py --read KIND FILE         read one table and print what was read (tests)
    datasheet_plots.py --note LOG               read one run's log and print its note (tests)

RUNS holds one folder a run, as `make plots` lays it out: RUNS/BENCH_CORNER is the --out folder of
`signoff sim signoff/botla.toml BENCH --corner CORNER --samples 0`, RUNS/BENCH_CORNER.log its output
(first line "# command: ..."). Each bench's .control block writes its table into its run folder
RUNS/BENCH_CORNER/spec/BENCH/CORNER/ with wrdata (wr_singlescale, wr_vecnames):

    rx_ac.txt     frequency gain_db s11_db   2.2-2.7 GHz       -> plot_gain_s11.png
    rx_noise.txt  frequency nf_db            2.2-2.7 GHz       -> plot_nf.png
    rx_stab.txt   frequency mu               0.1-10 GHz        -> plot_mu.png
    rx_p1db.txt   pin_dbm gain_db            -40 to -6 dBm     -> plot_p1db.png
    selftest.txt  time and the gain test's nodes, tt only      -> plot_selftest_tt.png

and the model's decision sweep (`make sweeps`: build/sweeps/decision_sweep.csv, with --sweep) ->
plot_decision_sweep.png. The limits drawn are the rows' own, read from signoff/botla.limits.toml;
the budgets are architecture.md's (below).

A missing, empty or garbled table (a missing column, a line of another length, a word that is not a
number, a value that is not finite, a scale that does not rise, too few rows), a log without its
command or without signoff's note of what was simulated, or a run that converged only by ngspice's
transient fallback stops the script with exit 1 before any plot is written: no plot is drawn from
part of the data. The reading part imports nothing outside the standard library; matplotlib is
imported only to draw.
"""
import csv
import math
import os
import re
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "botla.limits.toml")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BENCHES = ["rx_ac", "rx_noise", "rx_stab", "rx_p1db"]
BAND_GHZ = (2.40, 2.48)
# architecture.md, Budgets (worst corner): total gain >= 17 dB, S11 <= -8 dB, NF <= 5.0 dB at
# ss_hot (4.0 dB at tt), mu >= 1.3. The specification's limits come from the locked rows.
BUDGET = {"gain_db": 17.0, "s11_db": -8.0, "nf_db": 5.0, "nf_db_tt": 4.0, "mu": 1.3}
# the design's decision point, 20 log10(5), and the decision edges of the gain test (pass at
# 15.5 dB, fail at 12.5 dB)
DECISION_DB = 20 * math.log10(5)
EDGES_DB = (12.5, 15.5)

# the columns each table must hold (the first is its scale, which must rise: strictly but for
# time, which a transient repeats at a breakpoint), and its least rows
TABLES = {
    "rx_ac": (["frequency", "gain_db", "s11_db"], 5),
    "rx_noise": (["frequency", "nf_db"], 5),
    "rx_stab": (["frequency", "mu"], 5),
    "rx_p1db": (["pin_dbm", "gain_db"], 5),
    "selftest": (["time", "start", "zero", "sel_ref", "sel_inj", "hold", "cmp_clk", "done", "pass",
                  "vdet", "vhold"], 10),
}
SWEEP_COLUMNS = ["corner", "sweep", "gain_db", "tone_dbm", "votes", "pass"]
VOTES = 16


class TableError(Exception):
    """A table or log that can't be read as it must be."""


# ---- reading (standard library only)

def read_table(path, kind):
    """A wrdata table as {column: [float]}: the header's names (v(x) read as x), every line as
    many numbers as names, each finite, the first column rising (time: never falling), at least
    the kind's rows."""
    if kind not in TABLES:
        raise TableError(f"unknown table kind '{kind}'")
    need, least = TABLES[kind]
    if not os.path.isfile(path):
        raise TableError(f"no table {path}")
    with open(path) as fh:
        lines = fh.read().splitlines()
    # lines starting with '#' before the header are a generator's comments
    body = [ln for ln in lines if ln.strip()]
    while body and body[0].lstrip().startswith("#"):
        body.pop(0)
    if not body:
        raise TableError(f"{path} is empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", w).lower() for w in body[0].split()]
    if names[0] != need[0]:
        raise TableError(f"{path}: first column is '{names[0]}', not {need[0]}")
    for n in need:
        if n not in names:
            raise TableError(f"{path} has no column {n}")
    cols = {n: [] for n in names}
    for row, line in enumerate(body[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise TableError(f"{path} line {row}: {len(words)} values, {len(names)} columns")
        for n, w in zip(names, words):
            try:
                v = float(w)
            except ValueError:
                raise TableError(f"{path} line {row}: '{w}' is not a number") from None
            if not math.isfinite(v):
                raise TableError(f"{path} line {row}: {n} is {w}, not a finite number")
            cols[n].append(v)
    rows = len(cols[names[0]])
    if rows < least:
        raise TableError(f"{path} holds {rows} rows, fewer than {least}")
    scale = cols[names[0]]
    for i in range(1, rows):
        if not (scale[i] > scale[i - 1] or (kind == "selftest" and scale[i] == scale[i - 1])):
            raise TableError(f"{path}: {names[0]} does not rise at row {i + 1}")
    return cols


def read_note(path):
    """What a run's log says of it: {'command', 'note' (the blocks simulated from layout), 'figures'
    {name: [values as printed]}}. A log without its command line or without signoff's line of
    the blocks simulated from schematic, or one of a run that converged only by ngspice's
    transient fallback, is refused."""
    if not os.path.isfile(path):
        raise TableError(f"no run log {path}")
    with open(path) as fh:
        text = fh.read()
    m = re.search(r"^# command: (.+)$", text, re.M)
    if not m:
        raise TableError(f"{path}: no '# command:' line")
    command = m.group(1).strip()
    nonzero = "# the run exited non-zero" in text
    if "transient fallback" in text:
        raise TableError(f"{path}: the run converged only by ngspice's transient fallback")
    m = re.search(r"^Not a sign-off\. Schematic of (.+?); runs in ", text, re.M)
    if not m:
        raise TableError(f"{path}: no line naming the blocks simulated from schematic")
    listed = m.group(1)
    more = re.search(r" and \d+ more$", listed)
    cells = [c.strip() for c in re.sub(r" and \d+ more$", "", listed).split(",") if c.strip()]
    drawn = [("botla_lna", "LNA"), ("botla_bias", "bias")]
    extracted = [name for cell, name in drawn if cell not in cells]
    if more and extracted:
        raise TableError(f"{path}: signoff names only part of the schematic blocks ({listed})")
    if not extracted:
        note = "schematic"
    else:
        note = "extracted " + " and ".join(extracted) + ", other blocks schematic"
    figures = {}
    m = re.search(r"^\w+ \w+: (.+)$", text, re.M)
    if m:
        for k, v in re.findall(r"(\w+)=([^,\s]+)", m.group(1)):
            figures.setdefault(k, []).append(v)
    return {"command": command, "note": note, "figures": figures, "nonzero": nonzero}


def read_sweep(path):
    """The decision sweep's gain rows (sweeps gain and gain_fine) as {corner: [(gain_db, votes,
    pass)]} sorted by gain: every field present and a number, votes 0..16, pass 0 or 1."""
    if not os.path.isfile(path):
        raise TableError(f"no sweep table {path}")
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames is None:
            raise TableError(f"{path} is empty")
        for n in SWEEP_COLUMNS:
            if n not in reader.fieldnames:
                raise TableError(f"{path} has no column {n}")
        out = {}
        for row, rec in enumerate(reader, start=2):
            if None in rec or any(rec[n] is None for n in reader.fieldnames):
                raise TableError(f"{path} line {row}: not as many fields as columns")
            if rec["sweep"] not in ("gain", "gain_fine"):
                continue
            try:
                g = float(rec["gain_db"])
                votes = int(rec["votes"])
                passed = int(rec["pass"])
            except ValueError:
                raise TableError(f"{path} line {row}: gain_db, votes or pass is not a number") from None
            if not math.isfinite(g) or not 0 <= votes <= VOTES or passed not in (0, 1):
                raise TableError(f"{path} line {row}: gain {rec['gain_db']}, votes {votes}, pass {passed} out of range")
            out.setdefault(rec["corner"], []).append((g, votes, passed))
    if not out:
        raise TableError(f"{path} holds no gain sweep rows")
    for c in out:
        out[c].sort()
    return out


def read_limits(path=LIMITS):
    """The rows' limits and the corners' conditions from the locked limits file."""
    import tomllib  # Python 3.11 on; only the drawing needs the limits
    with open(path, "rb") as fh:
        t = tomllib.load(fh)
    rows = {s["figure"]: s for s in t.get("spec", []) if "samples" not in s}
    lim = {}
    for key, figure, side in [("gain_db", "rx_ac.gain_db", "min"), ("s11_db", "rx_ac.s11_db", "max"),
                              ("nf_db", "rx_noise.nf_db", "max"), ("mu", "rx_stab.mu_min", "min"),
                              ("ip1db_dbm", "rx_p1db.ip1db_dbm", "min")]:
        if figure not in rows or side not in rows[figure]:
            raise TableError(f"{path}: no {side} limit for {figure}")
        lim[key] = float(rows[figure][side])
    corners = {c["name"]: c for c in t.get("corner", [])}
    for c in CORNERS:
        if c not in corners:
            raise TableError(f"{path}: no corner {c}")
    return lim, corners


def run_paths(runs, bench, corner):
    folder = os.path.join(runs, f"{bench}_{corner}")
    table = os.path.join(folder, "spec", bench, corner, f"{bench}.txt")
    return table, folder + ".log"


def load_all(runs, sweep):
    """Every table and note the plots need, read before any plot is drawn."""
    data = {}
    for b in BENCHES:
        for c in CORNERS:
            table, log = run_paths(runs, b, c)
            data[(b, c)] = (read_table(table, b), read_note(log))
    table, log = run_paths(runs, "selftest", "tt")
    data[("selftest", "tt")] = (read_table(table, "selftest"), read_note(log))
    sw = read_sweep(sweep) if sweep else None
    # the footnotes: every log's command and note checked before anything is drawn
    feet = {b: same_note(data, b) for b in BENCHES}
    feet["selftest"] = selftest_note(data)
    return data, sw, feet


# ---- drawing (matplotlib, imported here only)

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def corner_label(name, corners):
    c = corners[name]
    return f"{name} ({c['temp']:g} C, {c['vdd']:g} V)"


def same_note(data, bench):
    """The corners' runs of a bench as one line: its command with the corner as C, and what was
    simulated from layout; corners whose runs differ otherwise are refused."""
    notes = {data[(bench, c)][1]["note"] for c in CORNERS}
    if len(notes) != 1:
        raise TableError(f"{bench}: the corners' runs simulated different views ({sorted(notes)})")
    cmds = set()
    for c in CORNERS:
        cmd = data[(bench, c)][1]["command"]
        cmd = re.sub(r" --out \S+", "", cmd)
        if f" {bench} --corner {c} " not in cmd + " ":
            raise TableError(f"{bench} at {c}: the log's command is another run ({cmd})")
        cmds.add(cmd.replace(f"--corner {c}", "--corner C"))
    if len(cmds) != 1:
        raise TableError(f"{bench}: the corners' runs differ ({sorted(cmds)})")
    bad = [c for c in CORNERS if data[(bench, c)][1]["nonzero"]]
    text = f"{cmds.pop()}, C = {', '.join(CORNERS)}; {notes.pop()}"
    if bad:
        text += f"; signoff exited non-zero at {', '.join(bad)} (a row missed: see the run's log)"
    return text


def selftest_note(data):
    note = data[("selftest", "tt")][1]
    cmd = re.sub(r" --out \S+", "", note["command"])
    if " selftest --corner tt " not in cmd + " ":
        raise TableError(f"selftest at tt: the log's command is another run ({cmd})")
    f = note["figures"]
    got = ", ".join(f"{k} {f[k][0]}" for k in ("pass_flag", "flag_us", "gain_error_db") if k in f)
    text = f"{cmd}; {note['note']}" + (f"; {got}" if got else "")
    if note["nonzero"]:
        text += "; signoff exited non-zero (a row missed: see the run's log)"
    return text


def footnote(fig, text):
    """The run that made the plot, under it, wrapped; returns the figure height it takes."""
    lines = textwrap.wrap(text, 135)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, ha="left", va="bottom", color="0.3")
    return 0.015 + 0.025 * len(lines)


def save(plt, fig, out):
    """The figure as a small PNG: drawn at 100 dpi, then reduced to a 256-colour palette (Pillow,
    which matplotlib uses) so that each plot stays well under 100 KB."""
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=256).save(out, optimize=True)


def finish(plt, fig, note, out, left=0.0):
    """The run's note under the figure, the layout fitted above it, and the PNG written."""
    low = footnote(fig, note)
    fig.tight_layout(rect=(left, low, 1, 1))
    save(plt, fig, out)


def label_pair(a1, a2, ylabels, locs):
    """The y labels and legends of a figure's two side-by-side panels."""
    for ax, ylabel, loc in zip((a1, a2), ylabels, locs):
        ax.set_ylabel(ylabel)
        ax.legend(fontsize=7, loc=loc)


def band(ax):
    ax.axvspan(*BAND_GHZ, color="0.9", zorder=0)


def plot_gain_s11(plt, data, feet, lim, corners, out):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    for c in CORNERS:
        t = data[("rx_ac", c)][0]
        f = [x / 1e9 for x in t["frequency"]]
        a1.plot(f, t["gain_db"], color=COLOURS[c], label=corner_label(c, corners))
        a2.plot(f, t["s11_db"], color=COLOURS[c], label=corner_label(c, corners))
    for ax in (a1, a2):
        band(ax)
        ax.set_xlabel("frequency (GHz)")
        ax.grid(True, lw=0.3)
    a1.axhline(lim["gain_db"], color="k", ls="--", lw=1, label=f"spec >= {lim['gain_db']:g} dB")
    a1.axhline(BUDGET["gain_db"], color="0.4", ls=":", lw=1, label=f"budget >= {BUDGET['gain_db']:g} dB")
    a2.axhline(lim["s11_db"], color="k", ls="--", lw=1, label=f"spec <= {lim['s11_db']:g} dB")
    a2.axhline(BUDGET["s11_db"], color="0.4", ls=":", lw=1, label=f"budget <= {BUDGET['s11_db']:g} dB")
    label_pair(a1, a2, ("gain |Voutp - Voutn| / |Vant| (dB)", "S11 (dB)"), ("lower center", "lower left"))
    fig.suptitle("Receive gain and S11 (band 2.40-2.48 GHz shaded)", fontsize=11)
    finish(plt, fig, f"bench rx_ac (its second sweep, 2.2-2.7 GHz): {feet['rx_ac']}", out)


def plot_freq(plt, data, feet, lim, corners, out, bench, key, ylabel, title, spec_text, budget, logx=False):
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for c in CORNERS:
        t = data[(bench, c)][0]
        f = [x / 1e9 for x in t["frequency"]]
        ax.plot(f, t[key], color=COLOURS[c], label=corner_label(c, corners))
    band(ax)
    ax.axhline(lim[key], color="k", ls="--", lw=1, label=spec_text)
    for value, text, colour in budget:
        ax.axhline(value, color=colour, ls=":", lw=1, label=text)
    if logx:
        ax.set_xscale("log")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel(ylabel)
    ax.grid(True, lw=0.3, which="both")
    ax.legend(fontsize=8)
    ax.set_title(title, fontsize=11)
    finish(plt, fig, f"bench {bench}: {feet[bench]}", out)


def plot_p1db(plt, data, feet, lim, corners, out):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    for c in CORNERS:
        t, note = data[("rx_p1db", c)]
        p = t["pin_dbm"]
        g = t["gain_db"]
        ip = note["figures"].get("ip1db_dbm", ["?"])[0]
        a1.plot(p, g, "o-", ms=3, color=COLOURS[c], label=f"{corner_label(c, corners)}")
        a2.plot(p, [x - g[0] for x in g], "o-", ms=3, color=COLOURS[c], label=f"{c}: IP1dB {ip} dBm")
    a2.axhline(-1, color="0.4", ls=":", lw=1, label="1 dB under G at -40 dBm")
    for ax in (a1, a2):
        ax.axvline(lim["ip1db_dbm"], color="k", ls="--", lw=1, label=f"stretch: IP1dB >= {lim['ip1db_dbm']:g} dBm")
        ax.set_xlabel("available input power (dBm)")
        ax.grid(True, lw=0.3)
    label_pair(a1, a2, ("gain at 2.44 GHz (dB)", "gain less its value at -40 dBm (dB)"), ("lower left", "lower left"))
    fig.suptitle("Compression at 2.44 GHz (transient, Fourier term of Voutp - Voutn)", fontsize=11)
    finish(plt, fig, f"bench rx_p1db: {feet['rx_p1db']}; IP1dB as the bench prints it", out)


def plot_selftest(plt, data, feet, corners, out):
    t, note = data[("selftest", "tt")]
    vdd = float(corners["tt"]["vdd"])
    us = [x * 1e6 for x in t["time"]]
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(8, 5), dpi=100, sharex=True,
                                     gridspec_kw={"height_ratios": [3, 2, 1]})
    phases = ["start", "zero", "sel_ref", "hold", "sel_inj", "cmp_clk"]
    for i, n in enumerate(phases):
        off = 1.5 * (len(phases) - 1 - i)
        a1.plot(us, [off + v / vdd for v in t[n]], lw=0.7)
        a1.text(-0.02, off + 0.4, n, fontsize=7, ha="right", va="center",
                transform=a1.get_yaxis_transform())
    a1.set_yticks([])
    a1.set_title("Gain test at tt, -30 dBm tone: sequencer phases, detector, flag", fontsize=11)
    a2.plot(us, t["vdet"], lw=0.8, label="vdet")
    a2.plot(us, t["vhold"], lw=0.8, label="vhold")
    a2.set_ylabel("detector (V)", fontsize=8)
    a2.legend(fontsize=7, loc="upper left")
    a2.grid(True, lw=0.3)
    a3.plot(us, [v / vdd for v in t["done"]], lw=0.8, label="done")
    a3.plot(us, [v / vdd for v in t["pass"]], lw=0.8, ls="--", label="pass (flag)")
    a3.set_ylim(-0.2, 1.3)
    a3.set_yticks([0, 1])
    a3.legend(fontsize=7, loc="upper left")
    a3.set_xlabel("time (us)")
    finish(plt, fig, f"bench selftest, sequencer co-simulated: {feet['selftest']}", out, left=0.04)


def plot_sweep(plt, sweep, out):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    # the zoom: where the 16 votes split (the comparator's noise), or else where the flag flips
    split = [g for c in sweep for g, v, _ in sweep[c] if 0 < v < VOTES]
    if not split:
        split = [next((g for g, _, p in sweep[c] if p), DECISION_DB) for c in sweep]
    lo, hi = min(split + [DECISION_DB]) - 0.08, max(split + [DECISION_DB]) + 0.08
    for c in CORNERS + sorted(set(sweep) - set(CORNERS)):
        if c not in sweep:
            continue
        pts = sweep[c]
        col = COLOURS.get(c, "0.5")
        for ax, sel in ((a1, pts), (a2, [p for p in pts if lo <= p[0] <= hi])):
            g = [p[0] for p in sel]
            v = [p[1] for p in sel]
            ax.plot(g, v, "-", lw=0.6, color=col, label=c)
            ax.plot([p[0] for p in sel if p[2]], [p[1] for p in sel if p[2]], "o", ms=2.5, color=col)
            ax.plot([p[0] for p in sel if not p[2]], [p[1] for p in sel if not p[2]], "o", ms=2.5,
                    mfc="none", mew=0.7, color=col)
    for ax in (a1, a2):
        ax.axvline(DECISION_DB, color="k", ls="--", lw=1, label="20 log10(5) = 13.98 dB")
        ax.set_xlabel("chain gain at 2.44 GHz set in the model (dB)")
        ax.set_ylim(-0.5, VOTES + 0.5)
        ax.grid(True, lw=0.3)
    for e in EDGES_DB:
        a1.axvline(e, color="0.4", ls=":", lw=1)
    a1.set_xlabel("chain gain (dB); dotted: the decision edges 12.5 and 15.5 dB", fontsize=8)
    a1.set_ylabel("votes of 16 (filled: flag passes, hollow: fails)")
    a1.set_xlim(9.8, 18.2)
    a2.set_xlim(lo, hi)
    a2.set_title("near the decision point", fontsize=9)
    a1.set_title("10 to 18 dB", fontsize=9)
    a1.legend(fontsize=7, loc="upper left")
    fig.suptitle("Gain-test decision against gain, -30 dBm tone", fontsize=11)
    finish(plt, fig, "real-number model (model/botla.sv with the sequencer, Icarus) on each corner's fitted "
           "parameters: make sweeps, build/sweeps/decision_sweep.csv; not a transistor run", out)


def draw(runs, doc, sweep):
    lim, corners = read_limits()
    data, sw, feet = load_all(runs, sweep)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(doc, exist_ok=True)
    plot_gain_s11(plt, data, feet, lim, corners, os.path.join(doc, "plot_gain_s11.png"))
    plot_freq(plt, data, feet, lim, corners, os.path.join(doc, "plot_nf.png"), "rx_noise", "nf_db",
              "noise figure (dB), source at 290 K", "Noise figure (band 2.40-2.48 GHz shaded)",
              f"spec <= {lim['nf_db']:g} dB",
              [(BUDGET["nf_db"], f"budget <= {BUDGET['nf_db']:g} dB (ss_hot)", COLOURS["ss_hot"]),
               (BUDGET["nf_db_tt"], f"budget <= {BUDGET['nf_db_tt']:g} dB (tt)", COLOURS["tt"])])
    plot_freq(plt, data, feet, lim, corners, os.path.join(doc, "plot_mu.png"), "rx_stab", "mu",
              "stability factor mu", "Mixed-mode stability factor mu, antenna to differential output",
              f"spec mu > {lim['mu']:g}", [(BUDGET["mu"], f"budget mu >= {BUDGET['mu']:g}", "0.4")], logx=True)
    plot_p1db(plt, data, feet, lim, corners, os.path.join(doc, "plot_p1db.png"))
    plot_selftest(plt, data, feet, corners, os.path.join(doc, "plot_selftest_tt.png"))
    written = ["plot_gain_s11.png", "plot_nf.png", "plot_mu.png", "plot_p1db.png", "plot_selftest_tt.png"]
    if sw is not None:
        plot_sweep(plt, sw, os.path.join(doc, "plot_decision_sweep.png"))
        written.append("plot_decision_sweep.png")
    for w in written:
        print(f"wrote {os.path.join(doc, w)}")


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "--read":
            kind, path = argv[1], argv[2]
            if kind == "sweep":
                for c, pts in read_sweep(path).items():
                    flip = next((g for g, _, p in pts if p), None)
                    print(f"{c} rows = {len(pts)} first_pass_db = {flip}")
            else:
                t = read_table(path, kind)
                names = list(t)
                print(f"rows = {len(t[names[0]])}")
                for n in names:
                    print(f"{n} = {t[n][0]:.9g} {t[n][-1]:.9g} min {min(t[n]):.9g} max {max(t[n]):.9g}")
            return 0
        if len(argv) == 2 and argv[0] == "--note":
            n = read_note(argv[1])
            print(f"command = {n['command']}")
            print(f"note = {n['note']}")
            print(f"exited_nonzero = {int(n['nonzero'])}")
            for k, v in n["figures"].items():
                print(f"{k} = {' '.join(v)}")
            return 0
        if len(argv) in (2, 4) and not argv[0].startswith("-"):
            sweep = None
            if len(argv) == 4:
                if argv[2] != "--sweep":
                    raise TableError(f"unknown option {argv[2]}")
                sweep = argv[3]
            draw(argv[0], argv[1], sweep)
            return 0
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    except TableError as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
