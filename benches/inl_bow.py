#!/usr/bin/env python3
"""End-point INL of the extracted ladder as built and with each suspect of its bow taken out in turn."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import driver  # noqa: E402
import linearity  # noqa: E402
from wavetable import SPICEINIT, BenchDataError, read_table, run_ngspice  # noqa: E402

VARIANTS = ["built", "ideal_amplifier", "matched_pull_up", "no_leakage", "ideal_reference"]
PULL_UP = "sky130_fd_pr__pfet_01v8_lvt"
CUT_MODEL = "pull_up_cut"
AMPLIFIER_GAIN = 1e6
REFERENCE_OHMS = 1e-3
MATCH_TOLERANCE = 0.005
MATCH_STEPS = 6


def net_stem(name):
    # the extraction names the pieces of one net NAME__..., the schematic uses NAME itself
    return name.split("__")[0].lower()


def edit_pull_ups(netlist, edit):
    """The netlist with edit(fields, index) applied to every pull-up pfet, and their count."""
    lines = []
    count = 0
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5] == PULL_UP:
            lines.extend(edit(fields, count))
            count += 1
        else:
            lines.append(line)
    if count == 0:
        raise BenchDataError(f"no {PULL_UP} in the netlist")
    return "\n".join(lines) + "\n", count


def scale_pull_ups(netlist, factor):
    def scaled(fields, index):
        for position, field in enumerate(fields):
            name, _, value = field.partition("=")
            if name.lower() in ("w", "ad", "as", "pd", "ps"):
                fields[position] = f"{name}={float(value) * factor:.6g}"
        return [" ".join(fields)]

    return edit_pull_ups(netlist, scaled)[0]


def cut_leakage(netlist):
    """A switch in series with each pull-up, open while its gate is within 0.5 V of its source."""
    def cut(fields, index):
        supply = net_stem(fields[4])
        outputs = [position for position in (1, 3) if net_stem(fields[position]) != supply]
        if len(outputs) != 1:
            raise BenchDataError(f"{fields[0]}: {len(outputs)} of its drain and source are off the "
                                 f"well's net {supply}, expected one")
        output = outputs[0]
        node = fields[output]
        source = fields[4 - output]
        fields[output] = f"{node}_cut{index}"
        return [" ".join(fields), f"s_cut{index} {fields[output]} {node} {source} {fields[2]} {CUT_MODEL}"]

    text, _ = edit_pull_ups(netlist, cut)
    return text + f".model {CUT_MODEL} sw vt=0.5 vh=0 ron=1m roff=1e15\n"


def replace_once(pattern, replacement, text, what):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchDataError(f"benches/linearity.sp: {count} matches for {what}, expected one")
    return text


def linearity_deck(variant, output):
    """benches/linearity.sp for the variant, without its own copies of the cells."""
    title, body = (ROOT / "benches" / "linearity.sp").read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".include $ROOT/circuits/"))
    body = replace_once(r"^(\s*)wrdata linearity\.txt ", rf"\1wrdata {output} ", body, "the table")
    if variant == "ideal_amplifier":
        body = replace_once(r"^xota (\S+) (\S+) (\S+) .*\bota$", rf"e_ideal \3 0 \1 \2 {AMPLIFIER_GAIN:g}",
                            body, "the ota")
        body = re.sub(r" v\(xota\.\w+\)=\S+", "", body)
        body = "\n".join(line for line in body.splitlines() if line.strip() != "+")
    elif variant == "ideal_reference":
        body = replace_once(r"^(rreference \S+ \S+) \S+$", rf"\1 {REFERENCE_OHMS:g}", body, "the reference's resistor")
    return title, body


def match_scale(ratio_at, steps=MATCH_STEPS, tolerance=MATCH_TOLERANCE):
    """The pull-up width factor that brings the ratio to 1, taking the resistance as 1 / width."""
    factor = 1.0
    for _ in range(steps):
        ratio = ratio_at(factor)
        if not (ratio > 0):
            raise BenchDataError(f"pull-up ratio {ratio} at a width factor of {factor:.4f}")
        if abs(ratio - 1) <= tolerance:
            return factor, ratio
        factor *= ratio
    raise BenchDataError(f"the pull-up did not match within {tolerance} in {steps} steps")


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vref = float(os.environ["SIGNOFF_VREF"])
        except (KeyError, ValueError) as error:
            raise BenchDataError(f"signoff's environment is incomplete: {error}") from error
        for path in (self.header, netlist):
            if not path.is_file():
                raise BenchDataError(f"{path} is missing")
        self.netlist = netlist.read_text()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    def spice(self, name, title, body, netlist, output):
        (self.folder / f"{name}_cells.spice").write_text(netlist)
        run = self.folder / f"{name}.sp"
        run.write_text("\n".join([title, f"* generated by benches/inl_bow.py at corner {self.corner}",
                                  f".include {self.header}", f".include {name}_cells.spice", body]) + "\n")
        return run_ngspice(run, output)

    def driver_ratio(self, factor):
        title, body = (ROOT / "benches" / "driver.sp").read_text().split("\n", 1)
        body = re.sub(r"^(\s*)wrdata driver\.txt ", r"\1wrdata driver_match.txt ", body, flags=re.MULTILINE)
        name = f"driver_{len(self.ratios)}"
        path = self.spice(name, title, body, scale_pull_ups(self.netlist, factor), "driver_match.txt")
        ratio = driver.analyse(read_table(path, driver.COLUMNS, scale=driver.SWEEP))["r_ratio"]
        self.ratios.append((factor, ratio))
        return ratio

    def sweep(self, variant, netlist):
        title, body = linearity_deck(variant, f"{variant}.txt")
        path = self.spice(variant, title, body, netlist, f"{variant}.txt")
        try:
            return linearity.linearity(linearity.load_sweep(path), self.vref)
        except ValueError as error:
            raise BenchDataError(str(error)) from error

    def run(self):
        self.ratios = []
        factor, ratio = match_scale(self.driver_ratio)
        figure("pull_up_scale", factor)
        figure("matched_ratio", ratio)

        netlists = {
            "built": self.netlist,
            "ideal_amplifier": self.netlist,
            "matched_pull_up": scale_pull_ups(self.netlist, factor),
            "no_leakage": cut_leakage(self.netlist),
            "ideal_reference": self.netlist,
        }
        for variant in VARIANTS:
            figures = self.sweep(variant, netlists[variant])
            for name in ("inl_min_lsb", "inl_max_lsb", "dnl_min_lsb", "dnl_max_lsb", "gain_error_pct"):
                figure(f"{variant}_{name}", figures[name])


def figure(name, value):
    print(f"{name} = {value:.4f}", flush=True)


def main():
    try:
        Bench().run()
    except BenchDataError as error:
        print(f"inl_bow.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
