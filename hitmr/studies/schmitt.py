import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from hitmr.characterise import arcs, spice
from hitmr.studies import pages
from hitmr import circuits
from hitmr.layout import tech

CELL = "hitmr_stbuf_1"
PORTS = ["X", "A", "VDD", "VSS"]
NETLIST = Path("build/extracted/hitmr_stbuf_1.spice")
BUILD = Path("build/schmitt")
DOC = Path("doc/schmitt.rst")
PAPER = "Design of CMOS Schmitt Trigger, section III"

# threshold extraction
CURRENT_PER_SQUARE = 100e-9
DRAIN_FRACTION = 0.5
GATE_STEP = 0.001
SOURCE_BIAS = (0.0, 0.15, 0.30, 0.45, 0.60)

# body-effect fit and trip-point solution
TWO_PHI_GRID = (0.30, 1.50, 0.001)
BISECTIONS = 100

# input ramp, as in the hysteresis bench
RAMP = 20e-6
TIME_STEP = 20e-9
LOAD = 2e-15


class SchmittError(RuntimeError):
    pass


@dataclass
class Devices:
    vdd: float
    vtn: float
    vtp: float
    gamma_n: float
    two_phi_n: float
    misfit_n: float
    gamma_p: float
    two_phi_p: float
    misfit_p: float
    beta: dict


@dataclass
class Thresholds:
    vih: float
    vil: float


def vih_square(vdd, vtn, b1, b3):
    """Rising threshold of the square-law form."""
    ratio = math.sqrt(b1 / b3)
    return (vdd + ratio * vtn) / (1 + ratio)


def vil_square(vdd, vtp, b4, b6):
    """Falling threshold of the square-law form; vtp is the magnitude."""
    ratio = math.sqrt(b4 / b6)
    return ratio * (vdd - vtp) / (1 + ratio)


def threshold(vt0, gamma, two_phi, source_bias):
    """Threshold magnitude with the body effect, source_bias from source to body in magnitude."""
    return vt0 + gamma * (math.sqrt(two_phi + source_bias) - math.sqrt(two_phi))


def vih_body(vdd, vtn, gamma, two_phi, b1, b3):
    """Rising threshold with the body effect of M2 and M3, and M1 in its linear region."""
    return trip(vdd, vtn, gamma, two_phi, b1, b3)


def vil_body(vdd, vtp, gamma, two_phi, b4, b6):
    """Falling threshold with the body effect of M5 and M6, and M4 in its linear region."""
    return vdd - trip(vdd, vtp, gamma, two_phi, b4, b6)


def trip(vdd, vt0, gamma, two_phi, b_input, b_feedback):
    """Trip point measured from the input device's rail (VIH on the NMOS side). The middle node u,
    counted from the same rail, solves b_input u (u + 2 rise) = b_feedback (vdd - u - vt(u))^2."""
    if not (vdd > vt0 > 0 and gamma >= 0 and two_phi > 0 and b_input > 0 and b_feedback > 0):
        raise SchmittError(f"trip point undefined for vdd {vdd}, vt {vt0}, gamma {gamma}, "
                         f"2phi {two_phi}, betas {b_input} and {b_feedback}")

    def balance(u):
        rise = threshold(vt0, gamma, two_phi, u) - vt0
        # the feedback device is off once its overdrive would go negative
        overdrive = max(0.0, vdd - u - vt0 - rise)
        return b_input * u * (u + 2 * rise) - b_feedback * overdrive ** 2

    low, high = 0.0, vdd - vt0
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if balance(middle) < 0:
            low = middle
        else:
            high = middle
    u = (low + high) / 2
    return u + threshold(vt0, gamma, two_phi, u)


def crossing(inputs, outputs, level, edge):
    """Input where the output first crosses level on a rising or a falling output, interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    inputs = [float(value) for value in inputs]
    outputs = [float(value) for value in outputs]
    if not inputs or not outputs:
        raise SchmittError("the sweep is empty")
    if len(inputs) != len(outputs):
        raise SchmittError(f"the sweep has {len(inputs)} input samples but {len(outputs)} output samples")
    if not all(math.isfinite(value) for value in inputs + outputs + [float(level)]):
        raise SchmittError("the sweep or the level holds a value that is not a finite number")
    sign = 1 if edge == "rise" else -1
    for i in range(len(outputs) - 1):
        before = sign * (outputs[i] - level)
        after = sign * (outputs[i + 1] - level)
        if before < 0 <= after:
            fraction = before / (before - after)
            return inputs[i] + fraction * (inputs[i + 1] - inputs[i])
    raise SchmittError(f"the output never crosses {level:g} on a {edge} in {len(outputs)} samples "
                       f"(it spans {min(outputs):g} to {max(outputs):g})")


def fit_body(source_bias, thresholds):
    """Least-squares gamma and 2phi of vt(vsb) = vt(0) + gamma (sqrt(2phi + vsb) - sqrt(2phi)),
    with vt(0) held at the zero-bias point; returns gamma, 2phi and the rms misfit."""
    if len(source_bias) != len(thresholds) or len(source_bias) < 3:
        raise SchmittError("the body-effect fit needs at least three thresholds, one for each source bias")
    if 0.0 not in source_bias:
        raise SchmittError("the body-effect fit needs the threshold at zero source bias")
    vt0 = thresholds[source_bias.index(0.0)]
    rises = [vt - vt0 for vt in thresholds]
    start, stop, step = TWO_PHI_GRID
    best = None
    for k in range(round((stop - start) / step) + 1):
        two_phi = start + k * step
        shapes = [math.sqrt(two_phi + vsb) - math.sqrt(two_phi) for vsb in source_bias]
        gamma = sum(s * r for s, r in zip(shapes, rises)) / sum(s * s for s in shapes)
        misfit = math.sqrt(sum((r - gamma * s) ** 2 for s, r in zip(shapes, rises)) / len(rises))
        if best is None or misfit < best[2]:
            best = (gamma, two_phi, misfit, k)
    gamma, two_phi, misfit, k = best
    if k in (0, round((stop - start) / step)):
        raise SchmittError(f"the body-effect fit ran to the end of its 2phi range at {two_phi:.3f} V")
    if gamma < 0:
        raise SchmittError(f"the body-effect fit gave a negative gamma {gamma:.4f}")
    return gamma, two_phi, misfit


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SchmittError(f"ngspice wrote no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SchmittError(f"{path}: no data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SchmittError(f"{path}, line {number}: {len(fields)} fields where {len(names)} were expected")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise SchmittError(f"{path}, line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise SchmittError(f"{path}, line {number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(table, name, path):
    if name not in table:
        raise SchmittError(f"{path}: no column {name}")
    return table[name]


def microns(nm):
    return f"{nm / 1000:g}u"


def instance(name, drain, gate, body, device):
    return (f"x{name} {drain} {gate} 0 {body} {device.model} "
            f"w={microns(device.width)} l={microns(tech.GATE_LENGTH)} ng={device.fingers}")


def device_deck(corner, circuit):
    vdd = corner["vdd"]
    drain = DRAIN_FRACTION * vdd
    lines = [f"single devices of {CELL}, {corner['process']} {vdd} V {corner['temp']} C",
             spice.header(corner), ""]
    # threshold devices at the widths of M2 and M5, source at ground, body and gate swept
    lines += [
        "vgn gn 0 0", f"vdn dn 0 {drain:g}", "vbn bn 0 0",
        instance("vtn", "dn", "gn", "bn", circuit.device("M2")),
        "vgp gp 0 0", f"vdp dp 0 {-drain:g}", "vbp bp 0 0",
        instance("vtp", "dp", "gp", "bp", circuit.device("M5")),
    ]
    # saturation devices, gate and drain at the supply
    lines += [f"vsn sn 0 {vdd}", f"vsp sp 0 {-vdd}"]
    for name in ("M1", "M3", "M4", "M6"):
        device = circuit.device(name)
        supply = "sn" if device.kind == "nmos" else "sp"
        lines += [f"v{name} d{name} 0 {vdd if device.kind == 'nmos' else -vdd}",
                  instance(name, f"d{name}", supply, "0", device)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for name in ("M1", "M3", "M4", "M6"):
        sign = "-" if circuit.device(name).kind == "nmos" else ""
        lines += [f"let id_{name} = {sign}i(v{name})", f'echo "id_{name} = $&id_{name}"']
    steps = round(vdd / GATE_STEP)
    for k, bias in enumerate(SOURCE_BIAS):
        lines += [
            f"alter vbn = {-bias}", f"alter vbp = {bias}",
            f"dc vgn 0 {steps * GATE_STEP:.4f} {GATE_STEP}", f"wrdata nmos_{k} v(gn) i(vdn)",
            f"dc vgp 0 {-steps * GATE_STEP:.4f} {-GATE_STEP}", f"wrdata pmos_{k} v(gp) i(vdp)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gate_threshold(path, kind, width):
    """Constant-current threshold magnitude of one gate sweep."""
    table = read_table(path)
    gate = column(table, "v(gn)" if kind == "nmos" else "v(gp)", path)
    current = column(table, "i(vdn)" if kind == "nmos" else "i(vdp)", path)
    sign = -1 if kind == "nmos" else 1
    magnitude = [abs(v) for v in gate]
    target = CURRENT_PER_SQUARE * width / tech.GATE_LENGTH
    try:
        return crossing(magnitude, [sign * i for i in current], target, "rise")
    except SchmittError as error:
        raise SchmittError(f"{path}: no threshold at {target:.3g} A: {error}") from None


def measure_devices(corner, circuit, folder):
    """Thresholds, body effect and saturation betas from one ngspice run of single devices."""
    folder = Path(folder)
    output = spice.run(device_deck(corner, circuit), folder)
    found = spice.figures(output)
    vdd = corner["vdd"]
    thresholds = {}
    for kind, device in (("nmos", circuit.device("M2")), ("pmos", circuit.device("M5"))):
        thresholds[kind] = [gate_threshold(folder / f"{kind}_{k}", kind, device.width)
                            for k in range(len(SOURCE_BIAS))]
    gamma_n, two_phi_n, misfit_n = fit_body(list(SOURCE_BIAS), thresholds["nmos"])
    gamma_p, two_phi_p, misfit_p = fit_body(list(SOURCE_BIAS), thresholds["pmos"])
    vtn, vtp = thresholds["nmos"][0], thresholds["pmos"][0]
    beta = {}
    for name in ("M1", "M3", "M4", "M6"):
        key = f"id_{name}"
        if key not in found:
            raise SchmittError(f"{folder}: ngspice printed no {key}")
        if found[key] <= 0:
            raise SchmittError(f"{folder}: {key} is {found[key]:g} A, not a positive drain current")
        vt = vtn if circuit.device(name).kind == "nmos" else vtp
        beta[name] = 2 * found[key] / (vdd - vt) ** 2
    return Devices(vdd, vtn, vtp, gamma_n, two_phi_n, misfit_n, gamma_p, two_phi_p, misfit_p, beta)


def check_netlist(netlist):
    try:
        order = arcs.ports(netlist, CELL)
    except arcs.MeasureError as error:
        raise SchmittError(str(error)) from error
    if order != PORTS:
        raise SchmittError(f"{netlist}: {CELL} has ports {' '.join(order)}, expected {' '.join(PORTS)}")
    return Path(netlist).resolve()


def sweep_deck(corner, netlist):
    vdd = corner["vdd"]
    return "\n".join([
        f"{CELL} extracted, input ramped up and down, {corner['process']} {vdd} V {corner['temp']} C",
        spice.header(corner),
        f".include {netlist}",
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"va a 0 pwl(0 0 {RAMP:g} {{vdd}} {2 * RAMP:g} 0)",
        f"xdut x a vdd vss {CELL}",
        f"cload x 0 {LOAD:g}",
        "",
        f".tran {TIME_STEP:g} {2 * RAMP:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata ramp v(a) v(x)",
        ".endc",
        ".end",
        "",
    ])


def sweep(corner, netlist, folder):
    """VIH and VIL of the extracted cell, where X crosses half the supply."""
    netlist = check_netlist(netlist)
    folder = Path(folder)
    spice.run(sweep_deck(corner, netlist), folder)
    path = folder / "ramp"
    table = read_table(path)
    inputs, outputs = column(table, "v(a)", path), column(table, "v(x)", path)
    half = corner["vdd"] / 2
    try:
        return Thresholds(crossing(inputs, outputs, half, "rise"), crossing(inputs, outputs, half, "fall"))
    except SchmittError as error:
        raise SchmittError(f"{path}: {error}") from None


def forms(devices):
    """Thresholds of the square-law form and the body-effect form."""
    d, b = devices, devices.beta
    square = Thresholds(vih_square(d.vdd, d.vtn, b["M1"], b["M3"]), vil_square(d.vdd, d.vtp, b["M4"], b["M6"]))
    body = Thresholds(vih_body(d.vdd, d.vtn, d.gamma_n, d.two_phi_n, b["M1"], b["M3"]),
                      vil_body(d.vdd, d.vtp, d.gamma_p, d.two_phi_p, b["M4"], b["M6"]))
    return square, body


def table_lines(header, rows):
    return pages.list_table(header, rows) + [""]


def design_lines(circuit):
    lines = ["Schmitt trigger thresholds", "==========================", "",
             "Design", "------", "",
             f"{CELL} is a six-transistor CMOS Schmitt trigger (M1 to M6, as in {PAPER}) "
             "followed by the inverter M7 and M8. "
             "The trigger drives the inverted node Y1, and the inverter drives the output X. "
             "M1 and M2 pull Y1 down in series through n1, and M3 feeds n1 from VDD while Y1 is high. "
             "M4 and M5 pull Y1 up in series through p1, and M6 drains p1 to VSS while Y1 is low. "
             f"All devices have L = {tech.GATE_LENGTH / 1000:g} um, "
             "with NMOS bodies at VSS and PMOS bodies at VDD.", ""]
    lines += table_lines(["device", "type", "gate", "drain", "source", "W (um)"],
                   [[d.name, d.model, d.gate, d.drain, d.source, f"{d.width / 1000:.2f}"]
                    for d in circuit.devices if d.name in ("M1", "M2", "M3", "M4", "M5", "M6")])
    return lines


def expression_lines():
    lines = ["Expressions", "-----------", "",
              "On a rising input Y1 is high, so M3 holds n1 up while M1 pulls it down. "
              "The output switches when M2 starts to conduct, at VIH - V(n1) = VTN(V(n1)). "
              "Before that M2 carries no current, so M1 and M3 carry the same current. "
              "With M3 in saturation (its drain is at VDD) and M1 taken as saturated, "
              "equal currents give the square-law form below, where b is the square-law beta of a device. "
              "The falling input is the mirror image, with M4 against M6 and M5 at its threshold.", "",
              "::", "",
              "   VIH = (VDD + sqrt(b1/b3) VTN) / (1 + sqrt(b1/b3))",
              "   VIL = sqrt(b4/b6) (VDD - |VTP|) / (1 + sqrt(b4/b6))", "",
              "The body-effect form lets the thresholds of M2 and M3 rise with their source n1 above VSS, "
              "and those of M5 and M6 with p1 below VDD.", "",
              "::", "",
              "   VT(Vsb) = VT0 + gamma (sqrt(2phi + Vsb) - sqrt(2phi))", "",
              "M2 and M3 share the source n1 and so share one threshold VTN(V(n1)). "
              "M2 at its threshold sets V(n1) + VTN(V(n1)) = VIH, so the overdrive of M3 is VDD - VIH "
              "whatever gamma is. "
              "With M1 saturated the body effect therefore cancels and the form equals the square-law form. "
              "M1 is not quite saturated, however, since its drain-source voltage "
              "V(n1) = VIH - VTN(V(n1)) lies below its overdrive VIH - VTN0 by the threshold rise "
              "d = VTN(V(n1)) - VTN0. "
              "The body-effect form therefore takes the linear-region current of M1, "
              "b1 (VIH - VTN0 - V(n1)/2) V(n1), which is b1/2 ((VIH - VTN0)^2 - d^2). "
              "Equal currents in M1 and M3 then give the equation below in u = V(n1), "
              "solved by bisection, and VIH = u + VTN(u). "
              "The PMOS side is the same in u = VDD - V(p1) with VIL = VDD - u - \\|VTP(u)\\|.", "",
              "::", "",
              "   b1 u (u + 2 d(u)) = b3 (VDD - u - VTN(u))^2", "",
              "The threshold rise reduces the current of M1, so VIH rises with gamma, "
              "and on the PMOS side VIL falls with gamma. "
              "At gamma = 0 the body-effect form equals the square-law form.", ""]
    return lines


def device_lines(names, results):
    lines = ["Device parameters", "-----------------", "",
              "Each corner has one ngspice run of single sg13_lv devices with source at ground. "
              f"The threshold is the gate voltage at which the drain current reaches "
              f"{CURRENT_PER_SQUARE * 1e9:g} nA times W/L (the constant-current method), "
              f"with the gate swept in {GATE_STEP * 1000:g} mV steps, "
              "at the width of M2 for VTN and of M5 for \\|VTP\\|. "
              f"The drain-source voltage is {DRAIN_FRACTION:g} VDD in magnitude rather than a low drain voltage, "
              "because at the trip point the devices in the expressions have about a third to two thirds "
              "of VDD across them, where drain-induced barrier lowering has already lowered the threshold. "
              "gamma and 2phi are the least-squares fit of the threshold at source-body biases of "
              + ", ".join(f"{v:g}" for v in SOURCE_BIAS) + " V, with VT0 held at the zero-bias threshold. "
              "The beta of each device is 2 ID / (VDD - VT)^2 with ID taken at gate and drain voltages of VDD in magnitude, "
              "simulated at the width of that device.", ""]
    rows = []
    for label, unit, get in [
        ("VTN", "mV", lambda d: f"{1000 * d.vtn:.1f}"),
        ("gamma, NMOS", "V^0.5", lambda d: f"{d.gamma_n:.3f}"),
        ("2phi, NMOS", "V", lambda d: f"{d.two_phi_n:.3f}"),
        ("rms misfit of the NMOS fit", "mV", lambda d: f"{1000 * d.misfit_n:.3f}"),
        ("\\|VTP\\|", "mV", lambda d: f"{1000 * d.vtp:.1f}"),
        ("gamma, PMOS", "V^0.5", lambda d: f"{d.gamma_p:.3f}"),
        ("2phi, PMOS", "V", lambda d: f"{d.two_phi_p:.3f}"),
        ("rms misfit of the PMOS fit", "mV", lambda d: f"{1000 * d.misfit_p:.3f}"),
        ("b1", "uA/V^2", lambda d: f"{1e6 * d.beta['M1']:.1f}"),
        ("b3", "uA/V^2", lambda d: f"{1e6 * d.beta['M3']:.1f}"),
        ("b4", "uA/V^2", lambda d: f"{1e6 * d.beta['M4']:.1f}"),
        ("b6", "uA/V^2", lambda d: f"{1e6 * d.beta['M6']:.1f}"),
        ("b1/b3", "", lambda d: f"{d.beta['M1'] / d.beta['M3']:.3f}"),
        ("b4/b6", "", lambda d: f"{d.beta['M4'] / d.beta['M6']:.3f}"),
    ]:
        rows.append([label, unit] + [get(results[name]["devices"]) for name in names])
    lines += table_lines(["parameter", "unit"] + names, rows)
    return lines


def threshold_lines(names, corners, results):
    lines = ["Thresholds", "----------", "",
              f"The extracted sweep is a transient run of the extracted netlist of {CELL} "
              f"with {LOAD * 1e15:g} fF on X and the input ramped from 0 to VDD and back, "
              f"{RAMP * 1e6:g} us each way, as in the hysteresis bench. "
              "VIH is the input where X rises through VDD/2, and VIL the input where X falls through it, "
              "interpolated linearly between output points. "
              "The error of a form is its value less the extracted sweep's, in mV and in points of VDD.", ""]
    rows = []
    for name in names:
        vdd = corners[name]["vdd"]
        result = results[name]
        for edge in ("vih", "vil"):
            reference = getattr(result["sweep"], edge)
            for source, key in (("extracted sweep", "sweep"), ("square-law form", "square"),
                                ("body-effect form", "body")):
                value = getattr(result[key], edge)
                error = ["", ""] if key == "sweep" else [
                    f"{1000 * (value - reference):+.1f}", f"{100 * (value - reference) / vdd:+.2f}"]
                rows.append([name, edge.upper(), source, f"{1000 * value:.1f}",
                             f"{100 * value / vdd:.2f}"] + error)
    lines += table_lines(["corner", "threshold", "source", "mV", "% of VDD", "error (mV)", "error (points)"], rows)
    return lines


def document(circuit, corners, results, command, version):
    names = list(corners)
    lines = design_lines(circuit) + expression_lines() + device_lines(names, results)
    lines += threshold_lines(names, corners, results)
    lines += sense(results)
    lines += ["Run", "---", "",
              f"Every figure on this page was made by ``{command}`` at commit {version}. "
              f"The runs are kept in {BUILD}/CORNER.", ""]
    return "\n".join(lines)


def sense(results):
    """A sentence on the direction of the forms' errors, when it is the same everywhere."""
    high = all(r[k].vih > r["sweep"].vih and r[k].vil < r["sweep"].vil
               for r in results.values() for k in ("square", "body"))
    low = all(r[k].vih < r["sweep"].vih and r[k].vil > r["sweep"].vil
              for r in results.values() for k in ("square", "body"))
    if high:
        return ["Both forms place VIH too high and VIL too low at every corner, "
                "so they overstate the hysteresis width.", ""]
    if low:
        return ["Both forms place VIH too low and VIL too high at every corner, "
                "so they understate the hysteresis width.", ""]
    return []


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m hitmr.cli schmitt",
                                     description=f"thresholds of {CELL}: extracted sweep against the hand forms")
    parser.add_argument("--doc", type=Path, default=DOC, help=f"page to write (default {DOC})")
    args = parser.parse_args(argv)
    try:
        corners = spice.corners()
        circuit = circuits.load(CELL)
        head, changed = pages.commit()
        version = f"{head} with uncommitted changes" if changed else head
        results = {}
        for name, corner in corners.items():
            devices = measure_devices(corner, circuit, BUILD / name / "devices")
            measured = sweep(corner, NETLIST, BUILD / name / "sweep")
            square, body = forms(devices)
            results[name] = {"devices": devices, "sweep": measured, "square": square, "body": body}
            print(f"{name}: VTN {1000 * devices.vtn:.1f} mV, |VTP| {1000 * devices.vtp:.1f} mV, "
                  f"VIH {1000 * measured.vih:.1f} mV (square-law {1000 * square.vih:.1f}, "
                  f"body effect {1000 * body.vih:.1f}), VIL {1000 * measured.vil:.1f} mV "
                  f"(square-law {1000 * square.vil:.1f}, body effect {1000 * body.vil:.1f})")
        args.doc.parent.mkdir(parents=True, exist_ok=True)
        args.doc.write_text(document(circuit, corners, results, pages.command_line("hitmr.cli", ["schmitt", *argv]), version))
    except (SchmittError, pages.PageError, spice.SpiceError, circuits.CircuitError, OSError) as error:
        print(f"hitmr.cli schmitt: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
