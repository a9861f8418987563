# ------------------------------------------------------------------------------
# trim.py  full-scale trim search on transistor runs
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from yelbridge.post import Parser, emit, run_command

TRIM_BITS    = 5
NOMINAL_CODE = 16
DAC_BITS     = 6
DAC_CODE     = 63

SOURCE_V = 1.5
VTRIM_V  = 0.6
IBUS_V   = 0.7

CLOCK_PERIOD_S = 73.746e-9
CLOCK_HIGH_S   = 34.873e-9
EDGE_S         = 2e-9
RESET_EDGE     = 2
TRIM_EDGE      = 4
DECISION_EDGES = 64
SAMPLE_LEAD_S  = 10e-9
LOGIC_BAND     = 0.1
LOGIC_IMAGE    = "build/logic/yb_logic.vvp"

LOG_FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted",
                "DC solution failed", "failed!", "Transient op started")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TRIM_PINS   = {"lo": ("tl4", "tl3", "tl2", "tl1", "tl0"),
               "hi": ("th4", "th3", "th2", "th1", "th0")}
STORED_PINS = {"lo": ("sl4", "sl3", "sl2", "sl1", "sl0"),
               "hi": ("sh4", "sh3", "sh2", "sh1", "sh0")}
STATE_CODES = {"lo": 8, "hi": 9}
REST_CODE   = 1
BIT_PINS    = {"lo": ("bl5", "bl4", "bl3", "bl2", "bl1", "bl0"),
               "hi": ("bh5", "bh4", "bh3", "bh2", "bh1", "bh0")}
ENABLE_PINS = {"lo": "enl", "hi": "enh"}


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Range:
    name: str
    title: str
    resistor: float
    ideal: float
    select: int


RANGES = (Range("lo", "low range", 14.3e3, 63e-6, 0),
          Range("hi", "high range", 1.79e3, 504e-6, 1))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(too_high, bits=TRIM_BITS):
    """Successive approximation, MSB first. too_high(code) is the comparator's
    verdict at that trial code; a trial bit stays set only when it is False."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        verdict = bool(too_high(trial))
        trials.append((trial, verdict))
        if not verdict:
            code = trial
    return code, trials


def error_pct(current, ideal):
    if not ideal > 0:
        raise TrimError(f"ideal current {ideal:.6g} A is not positive")
    if not math.isfinite(current):
        raise TrimError("full-scale current is not a finite number")
    return 100 * abs(current - ideal) / ideal


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def log_failures(text):
    return [line.strip() for line in text.splitlines()
            if any(failure in line for failure in LOG_FAILURES)]


def values_of(text, names):
    """The one number printed as 'name = number' for each name."""
    values = {}
    for name in names:
        lines = [line for line in text.splitlines()
                 if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if not lines:
            raise TrimError(f"simulator output has no value for {name}")
        if len(lines) > 1:
            raise TrimError(f"simulator output gives {name} {len(lines)} times")
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0])
        if not match:
            raise TrimError(f"garbled value line: {lines[0].strip()}")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise TrimError(f"{name} is not a finite number")
        values[name] = value
    return values


def logic_level(value, supply, name):
    if not supply > 0:
        raise TrimError(f"supply of {supply:.6g} V is not positive")
    if abs(value) <= LOGIC_BAND * supply:
        return False
    if abs(value - supply) <= LOGIC_BAND * supply:
        return True
    raise TrimError(f"{name} at {value:.4g} V is no logic level of a {supply:.4g} V supply")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bits_of(code, width):
    if not 0 <= code < 1 << width:
        raise TrimError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def logic_pin(pin, level, after=None):
    """A 0/1 pin driven from {vdd} through 100 ohm, stepping at the first
    falling clock edge when after differs from level."""
    if after is None or after == level:
        wave = f"{{vdd*{level}}}"
    else:
        start = EDGE_S + CLOCK_HIGH_S
        wave = (f"pwl(0 {{vdd*{level}}} {start:.6g} {{vdd*{level}}} "
                f"{start + EDGE_S:.6g} {{vdd*{after}}})")
    return [f"v{pin} {pin}_drive 0 {wave}", f"r{pin} {pin}_drive {pin} 100"]


def fixture(span, trim_from, trim_to, output):
    """Bias, DAC, booster and comparator of one range; output is 'test' for a
    trial through R_T or 'ibus' for the full-scale current."""
    other = "hi" if span.name == "lo" else "lo"
    levels = {ENABLE_PINS[span.name]: 1, ENABLE_PINS[other]: 0,
              "oi": int(output == "ibus"), "ot": int(output == "test"),
              "ben": 1, "ben_n": 0, "cen": 1, "csel": 1, "csel_n": 0}
    levels.update(zip(BIT_PINS[span.name], bits_of(DAC_CODE, DAC_BITS)))
    levels.update(zip(BIT_PINS[other], bits_of(0, DAC_BITS)))
    levels.update(zip(TRIM_PINS[other], bits_of(NOMINAL_CODE, TRIM_BITS)))

    lines = ["* Supplies and reference",
             "vvdd vdd 0 {vdd}",
             "iiref 0 iref 5u",
             "",
             "* Clock",
             f"vclk clk_drive 0 pulse(0 {{vdd}} 0 {EDGE_S:.6g} {EDGE_S:.6g} "
             f"{CLOCK_HIGH_S:.6g} {CLOCK_PERIOD_S:.6g})",
             "rclk clk_drive clk 100",
             "",
             "* Test pins",
             f"vsource source 0 {SOURCE_V}",
             f"rtrim source test {span.resistor:.6g}",
             f"vvtrim vtrim 0 {VTRIM_V}",
             f"vibus ibus 0 {IBUS_V}",
             "cdrop drop 0 10f",
             "",
             "* Logic inputs"]
    for pin, level in levels.items():
        lines += logic_pin(pin, level)
    for pin, level, after in zip(TRIM_PINS[span.name], bits_of(trim_from, TRIM_BITS),
                                 bits_of(trim_to, TRIM_BITS)):
        lines += logic_pin(pin, level, after)
    return lines + dac_path("clk")


def dac_path(clock):
    return ["",
            "xbias vdd 0 iref vpt vpb vb_lo vb_hi vreg vdo enl enh",
            "+ tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0 vbn yb_bias",
            "xdac ibus test 0 vb_lo vb_hi cg sum oi ot",
            "+ bl5 bl4 bl3 bl2 bl1 bl0 bh5 bh4 bh3 bh2 bh1 bh0 yb_dac",
            "xboost vdd 0 vpb vreg sum cg ben ben_n yb_booster",
            f"xcmp vdd 0 {clock} cen csel csel_n ibus vdo test vtrim drop ben_n yb_cmp"]


def deck(title, header, netlist, body, control):
    # The transient fallback of op is switched off, so a point that does not
    # converge fails instead of starting from a short transient's end state.
    lines = [title,
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             *body,
             "",
             ".control",
             "set num_threads=1",
             "optran 1 1 1 0 0 0",
             *control,
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def edge_time(edge, rising):
    """Middle of rising edge number edge, or of the falling edge that follows it."""
    return edge * CLOCK_PERIOD_S + EDGE_S / 2 + (0 if rising else EDGE_S + CLOCK_HIGH_S)


def decision_times():
    """Sample instants just before each of the search's decisions.

    STATE changes after falling edge TRIM_EDGE, is sampled at the next rising
    edge and accepted at the one after. The search starts one edge later and
    decides every DECISION_EDGES edges from there.
    """
    start = TRIM_EDGE + 3
    return [edge_time(start + DECISION_EDGES * (index + 1), True) - SAMPLE_LEAD_S
            for index in range(TRIM_BITS)]


def search_fixture(span, stored, image):
    """Bias, DAC, booster and comparator of one range under the co-simulated
    logic, which runs the search in the trim state of that range."""
    state_change = edge_time(TRIM_EDGE, False)
    reset_release = edge_time(RESET_EDGE, False)
    trim_state = bits_of(STATE_CODES[span.name], 4)
    rest_state = bits_of(REST_CODE, 4)
    lines = ["* Supplies and reference",
             "vvdd vdd 0 {vdd}",
             "iiref 0 iref 5u",
             "",
             "* Logic models",
             ".model yb_logic_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} "
             "rise_delay=10p fall_delay=10p)",
             ".model yb_logic_dac dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
             ".model yb_logic_dacn dac_bridge (out_low={vdd} out_high=0 t_rise=50p t_fall=50p)",
             f'.model yb_logic_rtl d_cosim (simulation="ivlng" sim_args=["{image}"] delay=0.3n)',
             "",
             "* Clock",
             f"vclk clk_drive 0 pulse(0 {{vdd}} 0 {EDGE_S:.6g} {EDGE_S:.6g} "
             f"{CLOCK_HIGH_S:.6g} {CLOCK_PERIOD_S:.6g})",
             "rclk clk_drive clk 100",
             "xclkbuf clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4",
             "",
             "* Test pins",
             f"vsource source 0 {SOURCE_V}",
             f"rtrim source test {span.resistor:.6g}",
             f"vvtrim vtrim 0 {VTRIM_V}",
             f"vibus ibus 0 {IBUS_V}",
             "",
             "* Logic inputs"]
    lines += [f"vrst_n rst_n_drive 0 pwl(0 0 {reset_release - EDGE_S / 2:.6g} 0 "
              f"{reset_release + EDGE_S / 2:.6g} {{vdd}})",
              "rrst_n rst_n_drive rst_n 100"]
    for index, (before, after) in enumerate(zip(rest_state, trim_state)):
        pin = f"st{3 - index}"
        if before == after:
            wave = f"{{vdd*{before}}}"
        else:
            wave = (f"pwl(0 {{vdd*{before}}} {state_change - EDGE_S / 2:.6g} {{vdd*{before}}} "
                    f"{state_change + EDGE_S / 2:.6g} {{vdd*{after}}})")
        lines += [f"v{pin} {pin}_drive 0 {wave}", f"r{pin} {pin}_drive {pin} 100"]
    levels = {"range": span.select}
    levels.update({f"code{bit}": 0 for bit in range(DAC_BITS)})
    for name in ("lo", "hi"):
        levels.update(zip(STORED_PINS[name], bits_of(stored, TRIM_BITS)))
    for pin, level in levels.items():
        lines += logic_pin(pin, level)

    lines += ["",
              "xlogic vdd 0 clkb rst_n st3 st2 st1 st0 range",
              "+ code5 code4 code3 code2 code1 code0 drop",
              "+ sl4 sl3 sl2 sl1 sl0 sh4 sh3 sh2 sh1 sh0",
              "+ g0 g1 s0 s1 a0 a1 f0 f1 rdiv enl enh ben oi ot",
              "+ bl5 bl4 bl3 bl2 bl1 bl0 bh5 bh4 bh3 bh2 bh1 bh0 cen csel dropout ready",
              "+ tl4 tl3 tl2 tl1 tl0 th4 th3 th2 th1 th0 done q4 q3 q2 q1 q0 yb_logic",
              "xinben ben 0 0 vdd vdd ben_n sky130_fd_sc_hd__inv_1",
              "xincsel csel 0 0 vdd vdd csel_n sky130_fd_sc_hd__inv_1",
              "cdropout dropout 0 10f"]
    return lines + dac_path("clkb")


def search_deck(span, stored, header, netlist, image):
    # The comparator regenerates within a few hundred ps. XSPICE would run the
    # step control at the relaxed xtrtol of the whole-channel testbenches, which
    # resolves inputs within about 25 mV to the wrong side, so trtol is 1 here.
    times = decision_times()
    stop = times[-1] + 2 * CLOCK_PERIOD_S
    control = ["unset xtrtol",
               "option trtol=1",
               f"tran 2n {stop:.6g}",
               f"meas tran supply_v find v(vdd) at={stop:.6g}",
               f"meas tran done_v find v(done) at={stop:.6g}"]
    # The code found leaves on TRIM_Q, which shows the range that RANGE selects
    control += [f"meas tran result{bit}_v find v(q{bit}) at={stop:.6g}"
                for bit in reversed(range(TRIM_BITS))]
    for index, time in enumerate(times):
        control.append(f"meas tran decision{index}_v find v(dropout) at={time:.6g}")
        control += [f"meas tran trial{index}_{bit}_v find v({TRIM_PINS[span.name][TRIM_BITS - 1 - bit]}) "
                    f"at={time:.6g}" for bit in reversed(range(TRIM_BITS))]
    title = f"trim search: {span.title}, stored code {stored}"
    return deck(title, header, netlist, search_fixture(span, stored, image), control)


def search_names():
    names = ["supply_v", "done_v"] + [f"result{bit}_v" for bit in reversed(range(TRIM_BITS))]
    for index in range(TRIM_BITS):
        names.append(f"decision{index}_v")
        names += [f"trial{index}_{bit}_v" for bit in reversed(range(TRIM_BITS))]
    return names


def code_of(values, prefix, supply):
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        name = f"{prefix}{bit}_v"
        code |= int(logic_level(values[name], supply, name)) << bit
    return code


def current_deck(span, code, header, netlist):
    control = ["op",
               "let full_scale_a = -i(vibus)",
               "print full_scale_a"]
    title = f"trim full scale: {span.title}, trim code {code}"
    return deck(title, header, netlist, fixture(span, code, code, "ibus"), control)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, text, names):
    path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    path.write_text(text)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    output = log_path.read_text(errors="replace")
    failures = log_failures(output)
    if status != 0:
        raise TrimError(f"{path.name}: ngspice exited with status {status}"
                        + (f": {failures[0]}" if failures else ""))
    if failures:
        raise TrimError(f"{path.name}: {failures[0]}")
    return values_of(output, names)


class Bench:
    def __init__(self, folder, header, netlist, image):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.image = image
        self.notes = []

    def run_search(self, span):
        """The logic's search over the transistors. Its result must be the one
        that successive approximation gives from the decisions it took."""
        text = search_deck(span, NOMINAL_CODE, self.header, self.netlist, self.image)
        values = simulate(self.folder, f"search_{span.name}", text, search_names())
        supply = values["supply_v"]
        if not logic_level(values["done_v"], supply, "TRIM_DONE"):
            raise TrimError(f"{span.title}: TRIM_DONE is low after the search")
        code = code_of(values, "result", supply)

        trials = []
        for index in range(TRIM_BITS):
            trial = code_of(values, f"trial{index}_", supply)
            high = logic_level(values[f"decision{index}_v"], supply, "DROPOUT")
            trials.append((trial, high))
        verdicts = dict(trials)
        expected, expected_trials = search(lambda trial: verdicts.get(trial, None))
        if expected_trials != trials or expected != code:
            raise TrimError(f"{span.title}: the logic's trials {trials} and result {code} "
                            "are not a successive approximation")
        return code, trials

    def full_scale(self, span, code):
        text = current_deck(span, code, self.header, self.netlist)
        values = simulate(self.folder, f"full_scale_{span.name}_{code:02d}", text,
                          ("full_scale_a",))
        return values["full_scale_a"]

    def trim(self, span):
        code, trials = self.run_search(span)
        trimmed = self.full_scale(span, code)
        untrimmed = self.full_scale(span, NOMINAL_CODE)

        steps = ", ".join(f"{trial} {'high' if high else 'low'}" for trial, high in trials)
        self.notes.append(f"note: {span.title} trials {steps}")
        self.notes.append(f"note: {span.title} full scale {1e6 * trimmed:.4g} uA at code "
                          f"{code}, {1e6 * untrimmed:.4g} uA at code {NOMINAL_CODE}")
        return {f"fs_error_{span.name}_pct":     error_pct(trimmed, span.ideal),
                f"fs_untrimmed_{span.name}_pct": error_pct(untrimmed, span.ideal),
                f"trim_code_{span.name}":        code}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def existing_file(name):
    path = Path(environment(name)).resolve()
    if not path.is_file():
        raise TrimError(f"{name}: {path} is no file")
    return path


def trim(arguments):
    header = existing_file("SIGNOFF_HEADER")
    netlist = existing_file("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    image = Path(LOGIC_IMAGE).resolve()
    if not image.is_file():
        raise TrimError(f"{image}: the logic's Icarus image is not built")
    # ngspice lowers the case of a path in sim_args, so the image is linked
    # into the run folder under a short lower-case name.
    link = folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)

    bench = Bench(folder, header, netlist, "./logic.vvp")
    figures = {}
    for span in RANGES:
        figures.update(bench.trim(span))
    order = ("fs_error_lo_pct", "fs_error_hi_pct", "fs_untrimmed_lo_pct",
             "fs_untrimmed_hi_pct", "trim_code_lo", "trim_code_hi")
    emit({name: figures[name] for name in order}, bench.notes)


def main(argv=None):
    command = Parser(prog="yelbridge.trim", description="Full-scale trim search")
    return run_command(trim, command.parse_args(argv), "yelbridge.trim")


if __name__ == "__main__":
    sys.exit(main())
