#!/usr/bin/env python3
# ------------------------------------------------------------------
# pbias.py  loop gain of the pbias_gen replica loop
# ------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from junrail import decks, measure, spice  # noqa: E402

BANDS = range(8)
MODES = {"slow": 0, "fast": 1}
START_HZ = 0.1
STOP_HZ = 1e10
POINTS_PER_DECADE = 40
DC_PHASE_LIMIT_DEG = 45.0


# ---------------------------------------------------------------- sense copy
# pbias_gen's amplifier reads rep on its input gates. The bench needs an AC
# source in series with those gates, which does not belong in the product,
# so it runs a renamed copy of the subcircuit from the netlist it is given
# with the input gates on a new net, sense, and a 0 V source from rep to
# it. The gates draw no current, so the loop gain read is that of the
# broken loop.
CELL = "pbias_gen"
COPY = "pbias_gen_sense"
INPUT_GATE = "rep"
SENSE_NET = "sense"
SENSE_LINES = ("* The bench's AC source in series with the amplifier's input gates.\n"
               f"Vsense  {SENSE_NET}  {INPUT_GATE}  0\n")


def netlist_text(path, seen=None):
    """The netlist with every .include replaced by the text it names."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise measure.MeasureError(f"{path} includes itself")
    seen.add(path.resolve())
    if not path.is_file():
        raise measure.MeasureError(f"{path}, named by the bench's netlist, is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            lines.append(netlist_text(target if target.is_absolute() else path.parent / target, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def sense_copy(netlist):
    """Text of the renamed copy of pbias_gen with the input gates on sense, from netlist.

    Raises MeasureError when the subcircuit, or any device gate on rep,
    or a free name for the new net and source, is not found.
    """
    text = netlist_text(netlist)
    pattern = rf"^\.subckt\s+{CELL}\b(.*?)^\.ends\b[^\n]*$"
    found = re.findall(pattern, text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise measure.MeasureError(f"{netlist}: {len(found)} definitions of .subckt {CELL}, one expected")
    body = re.sub(r"\n\+", " ", found[0])
    lines = body.split("\n")
    header, devices = lines[0], lines[1:]
    elements = [line.split("$")[0].split() for line in devices if line.strip() and not line.lstrip().startswith("*")]
    if any(fields[0].lower() == "vsense" or SENSE_NET in fields[1:] for fields in elements):
        raise measure.MeasureError(f"{netlist}: {CELL} already holds Vsense or a net named {SENSE_NET}")

    edited = 0
    out = []
    for line in devices:
        fields = line.split()
        # a transistor (N ... d g s b model) whose gate is rep is an input gate
        if fields and fields[0][0] in "Nn" and len(fields) >= 6 and fields[2] == INPUT_GATE:
            out.append(re.sub(rf"^(\s*\S+\s+\S+\s+){INPUT_GATE}(?=\s)", rf"\g<1>{SENSE_NET}", line))
            edited += 1
        else:
            out.append(line)
    if edited == 0:
        raise measure.MeasureError(f"{netlist}: no transistor gate of {CELL} on {INPUT_GATE}, "
                                   "so the amplifier input was not found")
    return (f"* copy of {CELL} made by benches/pbias.py: {edited} input gates moved from "
            f"{INPUT_GATE} to {SENSE_NET}\n.subckt {COPY}{header}\n{SENSE_LINES}"
            + "\n".join(out) + f"\n.ends {COPY}\n")


def write_sense_copy(corner):
    """Write the copy into the bench's run folder and return its path."""
    path = Path(corner.folder) / f"{COPY}.sp"
    path.write_text(sense_copy(corner.netlist))
    return path


# ---------------------------------------------------------------- deck
def ring_nodeset(vdd):
    """The ring's phases near their trip point, where its static operating point lies."""
    return ".nodeset " + " ".join(f"v({net})={vdd / 2:.3f}" for net in decks.PHASES)


def deck(corner, band, outputs, start=True, copy=None):
    """pbias_gen's sense copy with the ring as its load, nbias at vmid, one AC run a mode."""
    copy = Path(copy) if copy else Path(corner.folder) / f"{COPY}.sp"
    vdd = corner.vdd
    runs = []
    for mode, force in MODES.items():
        runs.append(f"alter vforce {vdd * force:.4f}\nop\nprint v(pbias) v(xpbias.rep)\n"
                    f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}\n"
                    f"wrdata {outputs[mode]} v(xpbias.rep) v(xpbias.sense)")
    return f"""Junrail pbias loop gain, band {band}
{spice.include_lines(corner)}{decks.PARENTS}.include {copy}
Vdd vdd 0 {vdd}
Vnbias nbias 0 {vdd / 2:.5f}
{decks.static_inputs(vdd, decks.bits('band', band, 3) | decks.bits('icp', 10, 4) | {'force': 0})}
Xbias icp0 icp1 icp2 icp3 force vmid nfix pcp ncp vdd 0 bias
Xdecoder band0 band1 band2 {decks.ENABLES} vdd 0 band_decoder
Xpbias nbias nfix vmid {decks.LEGS} force pbias vdd 0 {COPY}
Xring nbias nfix pbias {decks.LEGS} ph0 ph1 ph2 ph3 ph4 vdd 0 ring_vco
Xbuffer ph0 dcc clk vdd 0 out_buffer
Vdcc dcc 0 {decks.PARKED_DCC:.4f}
Cload clk 0 {{20f*cscale}}
{decks.wire_loads(decks.TUNING_NETS)}
{decks.decoder_nodeset(vdd, band)}
{decks.replica_nodeset() if start else ''}
{ring_nodeset(vdd) if start else ''}
{decks.TUNING_SHUNT}.control
{spice.WRDATA}alter @v.xpbias.vsense[acmag] = 1
{chr(10).join(runs)}
.endc
.end
"""


# ---------------------------------------------------------------- measure
def read_ac(path):
    """Frequency and the two complex vectors that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: AC output is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split()[0] != "frequency" or len(lines[0].split()) != 5:
        raise measure.MeasureError(f"{path}: header is not frequency and two complex vectors")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise measure.MeasureError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: rows are not five finite numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: frequency does not increase")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def loop_gain(path):
    """Unity-gain frequency and phase margin of T = -v(rep) / v(sense)."""
    frequency, rep, sense = read_ac(path)
    if frequency[0] > START_HZ * 1.01 or frequency[-1] < STOP_HZ * 0.99:
        raise measure.MeasureError(f"{path}: sweep ends at {frequency[0]:g} and {frequency[-1]:g} Hz")
    gain = -rep / sense
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # The ring's pull-up gates leak a few nanoamperes into pbias, which the
    # slow amplifier must sink. Its tail follows pbias, so at a few hundred
    # hertz the loop can hold an open-loop pole in the right half plane and
    # start at -180 degrees. With a DC gain above 1 that loop is stable (one
    # counter-clockwise encirclement), so the phase is unwrapped from its DC
    # value, taken as 0 or -180 degrees. A loop of the wrong sign with an
    # ordinary pole falls from -180 degrees and gives a negative margin.
    if magnitude[0] <= 1:
        raise measure.MeasureError(f"{path}: loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1")
    offset = 0.0 if abs(phase[0]) <= DC_PHASE_LIMIT_DEG else -180.0
    if abs(phase[0] - 360 * np.round((phase[0] - offset) / 360) - offset) > DC_PHASE_LIMIT_DEG:
        raise measure.MeasureError(f"{path}: loop phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                                   "so the DC loop gain is not real")
    phase = phase - 360 * np.round((phase[0] - offset) / 360)
    sign = 1.0 if offset == 0.0 else -1.0
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(below) == 0:
        raise measure.MeasureError(f"{path}: loop gain never falls below 1 up to {frequency[-1]:g} Hz")
    k = below[0]
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    log_unity = np.log(frequency[k]) + fraction * (np.log(frequency[k + 1]) - np.log(frequency[k]))
    margin = 180.0 + phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(np.exp(log_unity)), float(margin), float(sign * magnitude[0])


def operating_pbias(log, count):
    """pbias of each operating point, in the order printed."""
    values = []
    for line in log.read_text(errors="replace").splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == "v(pbias)":
            values.append(float(fields[1]))
    if len(values) != count:
        raise measure.MeasureError(f"{log}: {len(values)} pbias operating points, {count} expected")
    return values


def main():
    corner = spice.corner_from_env()
    print(f"# pbias bench at {corner.name}, nbias at vmid {corner.vdd / 2:.4f} V, "
          "loop broken at the amplifier input gate")
    print("# band  mode  pbias_V  dc_gain  ugf_MHz  pm_deg")

    copy = write_sense_copy(corner)
    rows = []
    cpu = 0.0
    for band in BANDS:
        # Starting values for the replica and the ring's phases find every
        # operating point tried at tt and ff. Without them is the fallback.
        outputs = {mode: f"loop_{band}_{mode}.txt" for mode in MODES}
        try:
            result = spice.run_deck(corner.folder, f"loop_{band}", deck(corner, band, outputs), outputs.values(),
                                    merge=True)
        except spice.SpiceError:
            print(f"# band {band}: no operating point from the starting values, tried without them")
            result = spice.run_deck(corner.folder, f"loop_{band}_plain", deck(corner, band, outputs, start=False),
                                    outputs.values(), merge=True)
        cpu += result.cpu_seconds
        levels = operating_pbias(result.log, len(MODES))
        for (mode, output), pbias in zip(outputs.items(), levels):
            unity, margin, dc_gain = loop_gain(corner.folder / output)
            rows.append({"band": band, "mode": mode, "pbias": pbias, "ugf": unity, "pm": margin})
            print(f"# {band:4d}  {mode:4s}  {pbias:7.4f}  {dc_gain:7.0f}  {unity / 1e6:7.3f}  {margin:6.1f}")
            print(f"band{band}_{mode}_ugf_mhz = {unity / 1e6:.4f}")
            print(f"band{band}_{mode}_pm_deg = {margin:.2f}")
            print(f"band{band}_{mode}_pbias_v = {pbias:.5f}")
            print(f"band{band}_{mode}_dc_gain = {dc_gain:.1f}")

    # per mode, worst band
    for mode in MODES:
        own = [row for row in rows if row["mode"] == mode]
        print(f"{mode}_pm_min_deg = {measure.worst_min([row['pm'] for row in own]):.2f}")
        print(f"{mode}_ugf_min_mhz = {measure.worst_min([row['ugf'] for row in own]) / 1e6:.4f}")
        print(f"{mode}_ugf_max_mhz = {measure.worst_max([row['ugf'] for row in own]) / 1e6:.4f}")

    # the two modes must leave pbias at one level
    steps = []
    for band in BANDS:
        slow, fast = (row["pbias"] for row in rows if row["band"] == band)
        steps.append(abs(fast - slow))
    print(f"mode_step_max_mv = {1e3 * measure.worst_max(steps):.3f}")
    print(f"pm_deg = {measure.worst_min([row['pm'] for row in rows]):.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    spice.bench(main, "pbias")
