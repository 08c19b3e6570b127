"""Parameters of the real-number model from one ngspice run of the column's blocks."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CONTROL = ROOT / "rtl" / "sar_ctrl.sv"

CLOCK = 20e-9
EDGE = 0.2e-9
PGA_EDGE = 20e-9
TAPS = (0.40, 0.65, 0.90, 1.15, 1.40)
VCM = 1.0
LSB = (TAPS[4] - TAPS[0]) / 1024
FREQUENCY = 1e6
# reltol stays at the other benches' 1e-4, because 1e-3 shifts the offsets by up to 0.9 LSB. Bypass
# and KLU leave every decision as it is without them.
OPTIONS = "reltol=1e-4 method=gear bypass=1 klu"
MAX_STEP = 1e-9

# Both branches sample a reset level equal to vr4, so the kr term drops out of the offset. The bank
# samples the level of vr2, where every plate sits at the first trial of a row.
RESET_LEVEL = TAPS[4]
SIGNAL_LEVEL = TAPS[2]

# The search moves the vr2 tap under all plates, so a step of the tap is the same step of the input.
# Nine decisions over +-16 LSB end 1/16 LSB wide.
SEARCH_TAP = 2
SEARCH_SPAN = 16 * LSB
DECISIONS = 9
RESOLUTION = LSB / 16
# ngspice hands a level to alter and echo with six digits, so each level sits within 0.5 uV of the
# bisection's own and the last bracket can be up to 1 uV wider than the resolution.
PRINTED = 1e-6
READ_DELAY = 1e-9

PLATES = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd"]
LINES = ["samp", "conv", "rs_a", "rh_a", "rz_a", "rc_a", "rs_b", "rh_b", "rz_b", "rc_b", "azi", "azs", "latch"]
# Every plate stays on VrH = vr2 at the first trial (code 512), so these lines never move.
STEADY = {"dl7": 0, "dl6": 0, "dl5": 0, "dl4": 0, "dl3": 0, "dl2": 0, "dl1": 0, "dl0": 0,
          "th3": 0, "th2": 0, "th1": 1, "th0": 0, "tl3": 0, "tl2": 0, "tl1": 1, "tl0": 0}
SCHEDULE = ["ROW_CYCLES", "AZS_FALL", "AZI_FALL", "SAMP_FALL", "CONV_START", "DECISION_CYCLES",
            "IDLE_RZ_ON", "IDLE_RS_ON", "IDLE_RZ_OFF", "IDLE_RS_OFF"]
ROW_DECISIONS = 10


class CharacteriseError(RuntimeError):
    pass


def schedule(text=None):
    """sar_ctrl's row schedule in cycles, read from the parameters of its source."""
    text = CONTROL.read_text() if text is None else text
    found = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    cycles = re.search(r"parameter\s+logic\s*\[39:0\]\s*DECISION_CYCLES\s*=\s*\{([^}]*)\}", text)
    if cycles:
        # written with the last decision first, as a concatenation of 4-bit fields
        fields = re.findall(r"4'd(\d+)", cycles.group(1))
        if len(fields) != ROW_DECISIONS:
            raise CharacteriseError(f"sar_ctrl's DECISION_CYCLES holds {len(fields)} fields, not {ROW_DECISIONS}")
        found["DECISION_CYCLES"] = [int(field) for field in reversed(fields)]
    missing = [name for name in SCHEDULE if name not in found]
    if missing:
        raise CharacteriseError(f"sar_ctrl has no parameter {', '.join(missing)}")
    return {name: found[name] for name in SCHEDULE}


class Row:
    """A row served by one branch from cycle `start`, its conversion cut to the search's decisions."""

    def __init__(self, timing, side, start):
        self.side = side
        self.idle = "b" if side == "a" else "a"
        self.start = start
        self.timing = timing
        self.conv_start = start + timing["CONV_START"]
        # each search decision takes the cycles of a fine decision, its latch in the last half cycle
        self.period = timing["DECISION_CYCLES"][-1]
        self.conv_end = self.conv_start + DECISIONS * self.period
        # The idle branch opens rz and rs, and the row ends, as many cycles after the conversion as in sar_ctrl.
        after = self.conv_end - timing["CONV_START"] - sum(timing["DECISION_CYCLES"])
        self.rz_off = after + timing["IDLE_RZ_OFF"]
        self.rs_off = after + timing["IDLE_RS_OFF"]
        self.end = after + timing["ROW_CYCLES"]

    def decision_ends(self):
        """Cycles at whose rising edge each decision is taken and the latch falls."""
        return [self.conv_start + (decision + 1) * self.period for decision in range(DECISIONS)]

    def intervals(self):
        timing, start = self.timing, self.start
        return {
            "samp": [(start, start + timing["SAMP_FALL"])],
            "azs": [(start, start + timing["AZS_FALL"])],
            "azi": [(start, start + timing["AZI_FALL"])],
            "conv": [(self.conv_start, self.conv_end)],
            f"rc_{self.side}": [(start, self.conv_end)],
            f"rh_{self.side}": [(self.conv_start, self.conv_end)],
            f"rz_{self.idle}": [(start + timing["IDLE_RZ_ON"], self.rz_off)],
            f"rs_{self.idle}": [(start + timing["IDLE_RS_ON"], self.rs_off)],
            "latch": [(end - 0.5, end) for end in self.decision_ends()],
        }


def lead_in(timing):
    """Spans of the cycles before a's row, the tail of a row in which b served while a sampled its
    reset level, and the cycle where a's row starts."""
    after = 1 - timing["CONV_START"] - sum(timing["DECISION_CYCLES"])
    spans = {"rc_b": [(0, 1)], "rh_b": [(0, 1)],
             "rz_a": [(0, after + timing["IDLE_RZ_OFF"])], "rs_a": [(0, after + timing["IDLE_RS_OFF"])]}
    return spans, after + timing["ROW_CYCLES"]


def rows(timing):
    first = Row(timing, "a", lead_in(timing)[1])
    return [first, Row(timing, "b", first.end)]


def line_intervals(timing):
    """On-intervals of every line in cycles."""
    tail, start = lead_in(timing)
    intervals = {line: list(tail.get(line, [])) for line in LINES}
    # the bank and the comparator inputs are held in the sampling state for the operating point
    for line in ("samp", "azs", "azi"):
        intervals[line].append((0, start))
    for row in rows(timing):
        for line, spans in row.intervals().items():
            intervals[line] += spans
    return {line: merged(spans) for line, spans in intervals.items()}


def merged(spans):
    result = []
    for on, off in sorted(spans):
        if result and on <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], off))
        else:
            result.append((on, off))
    return result


def pwl(spans, stop):
    """PWL points of a line that is high over the spans and low elsewhere, or '' for a steady line."""
    if not any(off * CLOCK < stop for _, off in spans):
        return ""
    points = [(0.0, "{vdd}" if spans and spans[0][0] == 0 else 0)]
    for on, off in spans:
        if on > 0:
            points += [(on * CLOCK, 0), (on * CLOCK + EDGE, "{vdd}")]
        if off * CLOCK < stop:
            points += [(off * CLOCK, "{vdd}"), (off * CLOCK + EDGE, 0)]
    return " pwl(" + " ".join(f"{time:.4e} {value}" for time, value in points) + ")"


def pga_points(timing):
    points = [(0.0, RESET_LEVEL)]
    for row in rows(timing):
        signal_at, reset_at = row.start * CLOCK, row.conv_start * CLOCK
        points += [(signal_at, RESET_LEVEL), (signal_at + PGA_EDGE, SIGNAL_LEVEL),
                   (reset_at, SIGNAL_LEVEL), (reset_at + PGA_EDGE, RESET_LEVEL)]
    return " ".join(f"{time:.4e} {value:.4f}" for time, value in points)


def core_node(netlist_text, name):
    """A node of sar_comp inside the core, by its flattened name where the core is extracted."""
    if re.search(rf"(?i)(?<![\w.])xcomp_{name}\b", netlist_text):
        return f"xcore.xcomp_{name}"
    return f"xcore.xcomp.{name}"


def core_view(netlist):
    """Which view of sar_core the netlist holds."""
    flattened = core_node(Path(netlist).read_text(), "i2p") == "xcore.xcomp_i2p"
    return "extracted core" if flattened else "core schematic"


def read_times(timing):
    """When each decision of each branch is read, in seconds."""
    return {row.side: [end * CLOCK + READ_DELAY for end in row.decision_ends()] for row in rows(timing)}


def deck(header, netlist, vdd, netlist_text="", timing=None):
    timing = schedule() if timing is None else timing
    intervals = line_intervals(timing)
    stop = max(max(times) for times in read_times(timing).values()) + CLOCK
    initial = {line: bool(spans) and spans[0][0] == 0 for line, spans in intervals.items()}

    lines = [
        "daubranch-sar model characterisation, bank and branch gains and each branch's offset",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".option {OPTIONS}",
        "",
        "* supplies",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {vdd}",
        "vbias bias_feed 0 {vdd}",
        "ibias bias_feed ibias 5u",
        "rbias bias_feed ibias 10meg",
        "",
        "* ladder taps, vcm and the pga",
    ]
    for tap, volts in enumerate(TAPS):
        lines += [f"vtap{tap} tap{tap} 0 dc {volts} ac 0", f"rtap{tap} tap{tap} vr{tap} 200"]
    lines += [
        f"vvcm vcm_feed 0 {VCM}",
        "rvcm vcm_feed vcm 500",
        f"vpga pga 0 dc {RESET_LEVEL} pwl({pga_points(timing)})",
        "rpga pga vin 2k",
        "",
        "* control lines, each through a kit buffer",
    ]
    for line in LINES:
        lines.append(f"v{line} {line}_feed 0 dc {vdd if initial[line] else 0:g}{pwl(intervals[line], stop)}")
        lines.append(f"xbuf_{line} {line}_feed 0 0 dvdd dvdd {line} sky130_fd_sc_hd__buf_2")
    lines += [
        "* lines that never move share a buffer for each level",
        "vsteady_low steady_low_feed 0 0",
        "xbuf_steady_low steady_low_feed 0 0 dvdd dvdd steady_low sky130_fd_sc_hd__buf_2",
        "vsteady_high steady_high_feed 0 {vdd}",
        "xbuf_steady_high steady_high_feed 0 0 dvdd dvdd steady_high sky130_fd_sc_hd__buf_2",
    ]
    steady = {line: "steady_high" if level else "steady_low" for line, level in STEADY.items()}
    lines += [
        "",
        "* column blocks, placed here so that the holds reach inside the drawn core",
        "xdrv vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd samp conv "
        + " ".join(steady[f"dl{bit}"] for bit in range(7, -1, -1)),
        "+ " + " ".join(steady[f"{bus}{tap}"] for bus in ("th", "tl") for tap in range(3, -1, -1))
        + " rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b sg sg_b",
        "+ rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout",
        "+ avdd 0 sar_drv",
        "xsample vin b7 b6 b5 b4 b3 b2 b1 b0 bd sg sg_b rsa rsa_b rha rha_b rza rza_b rca rca_b",
        "+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd 0 sar_sample",
        "xbank vp b7 b6 b5 b4 b3 b2 b1 b0 bd vin rsa rsa_b rha rha_b rza rza_b rca rca_b",
        "+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b azi azs latch dout avdd 0 sar_cdac",
        "xcore vp vn vin vr4 vcm azi azs latch dout ibias rsa rsa_b rha rha_b rza rza_b rca rca_b",
        "+ rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b avdd 0 sar_core",
        "cwvp vp 0 5f    $ estimated wire load, vp from the bank to the core port, as in sar_column",
        "xdout_load dout 0 0 dvdd dvdd dout_load sky130_fd_sc_hd__inv_1",
        "",
        "* The top plates and the storage nodes float while converting, so 1 Gohm holds them at vcm",
        "* for the operating points of the AC runs. The transient opens them to 1e15 ohm.",
        "rhold_vp vp vcm 1g",
        "rhold_vn vn vcm 1g",
        f"rhold_i2p {core_node(netlist_text, 'i2p')} vcm 1g",
        f"rhold_i2n {core_node(netlist_text, 'i2n')} vcm 1g",
        "",
        "* ac current probes",
        "iprobe 0 vp dc 0 ac 0",
        *[f"iprobe_{plate} 0 {plate} dc 0 ac 0" for plate in PLATES],
        "",
        ".control",
        *ac_runs(vdd),
        "",
        *search(vdd, timing, initial, stop),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_runs(vdd):
    high = f"{vdd:g}"
    analysis = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    converting = {"conv", "rc_a", "rh_a", "rz_b", "rs_b"}
    lines = ["* converting at the first trial, a serving and b sampling its reset level"]
    lines += [f"alter v{line} dc = {high if line in converting else 0}" for line in LINES]

    # A current into one plate moves the shared VrH bus too, so every plate's voltage is printed
    # and the ratios come from the nine runs together.
    for plate in PLATES:
        lines += ["", f"alter @iprobe_{plate}[acmag] = 1", analysis]
        for node in PLATES + ["vp"]:
            lines += [f"let drive_{plate}_{node} = real(v({node}))", f"print drive_{plate}_{node}"]
        lines.append(f"alter @iprobe_{plate}[acmag] = 0")

    lines += ["", "* bank and branch gains, top-plate capacitance",
              "alter @vtap2[acmag] = 1", analysis, "let bank_gain = real(v(vp)/v(vr2))", "print bank_gain",
              "alter @vtap2[acmag] = 0",
              "alter @vtap4[acmag] = 1", analysis, "let kr = real(v(vn)/v(vr4))", "print kr",
              "alter @vtap4[acmag] = 0",
              "alter @iprobe[acmag] = 1", analysis, f"let c_top = imag(1/v(vp))/(2*pi*{FREQUENCY:g})",
              "print c_top", "alter @iprobe[acmag] = 0"]
    return lines


def search(vdd, timing, initial, stop):
    centre = TAPS[SEARCH_TAP]
    lines = ["* transient from the sampling state"]
    lines += [f"alter v{line} dc = {f'{vdd:g}' if initial[line] else 0}" for line in LINES]
    lines += [f"alter rhold_{node} = 1e15" for node in ("vp", "vn", "i2p", "i2n")]
    lines += [f"alter vtap{SEARCH_TAP} dc = {centre:.7f}", "save v(dout)"]

    # The run stops after each latch falls, reads the decision from the SR latch and moves the tap
    # for the next one. ngspice can report the first stop as "Too many iterations without
    # convergence", so each read prints its time, and a run that did not go on is refused.
    started = False
    for side, times in read_times(timing).items():
        lines += ["", f"* branch {side}"]
        for decision, when in enumerate(times):
            lines += ["delete all", f"stop when time gt {when:.5e}",
                      "resume" if started else f"tran {MAX_STEP:g} {stop:.5e}"]
            started = True
            if decision == 0:
                lines += [f"let low = {centre - SEARCH_SPAN:.7f}", f"let high = {centre + SEARCH_SPAN:.7f}",
                          f"let level = {centre:.7f}", 'set trial = "$&level"']
            lines += ["let decided = v(dout)[length(v(dout))-1]",
                      "let now = time[length(time)-1]",
                      f'echo "level_{side}{decision} = $trial"',
                      f'echo "dout_{side}{decision} = $&decided"',
                      f'echo "time_{side}{decision} = $&now"',
                      f"if decided > {vdd / 2:g}", "let high = level", "else", "let low = level", "end",
                      "let level = (low + high)/2"]
            if decision == DECISIONS - 1:
                lines.append(f"let level = {centre:.7f}")
            lines += ['set trial = "$&level"', f"alter vtap{SEARCH_TAP} dc = $trial"]
    return lines


def names():
    found = [f"drive_{plate}_{node}" for plate in PLATES for node in PLATES + ["vp"]] + ["bank_gain", "kr", "c_top"]
    for side in "ab":
        for decision in range(DECISIONS):
            found += [f"level_{side}{decision}", f"dout_{side}{decision}", f"time_{side}{decision}"]
    return found


def threshold(levels, outputs, vdd, side):
    """The tap level where the comparator's decision changes, between the highest low and the lowest high."""
    decided = [measure.code_from_bits([level], vdd) for level in outputs]
    below = [level for level, high in zip(levels, decided) if not high]
    above = [level for level, high in zip(levels, decided) if high]
    if not below or not above:
        raise CharacteriseError(f"the search of branch {side} did not bracket a decision change, "
                                f"every decision was {'high' if above else 'low'}")
    if max(below) >= min(above):
        raise CharacteriseError(f"the decisions of branch {side} are not monotonic in the tap level")
    if min(above) - max(below) > RESOLUTION + PRINTED:
        raise CharacteriseError(f"the search of branch {side} ended {(min(above) - max(below)) / LSB:.3f} LSB wide")
    return (max(below) + min(above)) / 2


def plate_ratios(found):
    """Gains from each plate to vp, solved from vp = sum of ratio x plate voltage over the nine runs."""
    voltages = np.array([[found[f"drive_{plate}_{node}"] for node in PLATES] for plate in PLATES])
    top = np.array([found[f"drive_{plate}_vp"] for plate in PLATES])
    if np.linalg.cond(voltages) > 1e6:
        raise CharacteriseError("the plate voltages of the nine runs do not set the ratios apart")
    return np.linalg.solve(voltages, top)


def parameters(log, vdd, timing=None):
    """The model's parameters (C in fF, KR, VOS in V) from the values that the deck printed."""
    timing = schedule() if timing is None else timing
    found = measure.read_measures(log, names())
    for side, times in read_times(timing).items():
        for decision, when in enumerate(times):
            late = found[f"time_{side}{decision}"] - when
            if not -1e-12 <= late < 2 * MAX_STEP:
                raise CharacteriseError(f"decision {decision} of branch {side} was read {late * 1e9:.2f} ns "
                                        "after its time, so the transient did not go on")
    ratios = dict(zip(PLATES, plate_ratios(found)))
    if any(ratio <= 0 for ratio in ratios.values()):
        raise CharacteriseError("a bit ratio is not positive")
    bank = sum(ratios.values())
    if abs(bank / found["bank_gain"] - 1) > 2e-3:
        raise CharacteriseError(f"the bit ratios add up to {bank:.5f}, the bank gain is {found['bank_gain']:.5f}")
    top = found["c_top"] * 1e15
    if not 100 < top < 1e5:
        raise CharacteriseError(f"top-plate capacitance {top:g} fF is out of range")
    kr = found["kr"]
    result = {f"C_BIT{plate[1]}": ratios[plate] * top for plate in PLATES[:-1]}
    result |= {"C_DUMMY": ratios["bd"] * top, "C_TOP": top, "KR": kr}
    for side in "ab":
        level = threshold([found[f"level_{side}{decision}"] for decision in range(DECISIONS)],
                          [found[f"dout_{side}{decision}"] for decision in range(DECISIONS)], vdd, side)
        result[f"VOS_{side.upper()}"] = kr * (TAPS[4] - RESET_LEVEL) - bank * (level - SIGNAL_LEVEL)
    return result


def check_log(log, returncode):
    trouble = re.findall(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted|singular matrix).*$", log)
    if returncode != 0 or trouble:
        raise CharacteriseError(f"ngspice failed ({returncode}): {trouble[:3]}")


def run(folder, header, netlist, vdd):
    """Writes the deck in folder, runs it, and returns the model's parameters."""
    folder = Path(folder)
    text = deck(header, netlist, vdd, Path(netlist).read_text())
    (folder / "characterise.spice").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "characterise.spice"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "characterise.log").write_text(log)
    check_log(log, done.returncode)
    return parameters(log, vdd)
