#!/usr/bin/env python3
"""Model match"""

import os
import re
import subprocess
import sys

ROOT = os.getcwd()
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
MODELS = ["ea", "comparator", "output_stage", "divider"]
CODES = [0, 1, 2, 4, 8, 16]
LOAD = 1e-3
SEED = 11


class MatchError(Exception):
    pass


def log(message):
    print(f"model_match: {message}", file=sys.stderr, flush=True)


def environment():
    names = ["DIR", "HEADER", "NETLIST", "VDD", "TEMP", "CORNER"]
    values = {name: os.environ.get(f"SIGNOFF_{name}", "") for name in names}
    missing = [f"SIGNOFF_{name}" for name, value in values.items() if not value]
    if missing:
        raise MatchError(f"{', '.join(missing)} not set")
    return values


def sample_header(env, seed):
    """The corner's header with the kit's mismatch models, so that the core has a seeded offset."""
    with open(env["HEADER"]) as handle:
        text = handle.read()
    text, count = re.subn(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(_mismatch)?$",
                          r"\1_mismatch", text, flags=re.M)
    if count != 5:
        raise MatchError(f"{env['HEADER']}: expected five corner libraries, found {count}")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise MatchError(f"{env['HEADER']}: no seed option")
    path = os.path.join(env["DIR"], "sample.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(folder, name, deck, extra_init=()):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
        for lib in ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]:
            handle.write(f"osdi {osdi}/{lib}.osdi\n")
        for line in extra_init:
            handle.write(line + "\n")
    log(f"running {name}")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", output, re.M):
        raise MatchError(f"ngspice failed in {name}; see {name}.log")
    return output


def figures(output, names):
    found = {}
    for name in names:
        match = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
        if not match:
            raise MatchError(f"no {name} in the output")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise MatchError(f"{name} reads {match[-1]!r}, not a number") from None
    return found


def controller_include(folder):
    """The controller subcircuit with the project's root written in."""
    with open(os.path.join(ROOT, "ip/controller.spice")) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    path = os.path.join(folder, "controller.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def characterise_core(env):
    """Input difference of the core in regulation at the codes that give each bit's weight."""
    cold = float(env["TEMP"]) < 20
    lines = [
        "core in regulation at 1 mA",
        f".include {env['SAMPLE']}",
        f".include {env['NETLIST']}",
        "vsup VIN 0 {vdd}",
        "vref refs 0 0.12",
        "rref refs VREF 10k",
        f"rload VOUT 0 {0.6 / LOAD}",
        "xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias",
        "xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT 0 t0 t1 t2 t3 t4 s1 cm ea_core",
        "xtr VIN 0 VOUT cm vbp vbn 0 transient",
        "xcmp VIN 0 s1 0 0 cmp comparator",
        "xdrv VIN 0 s1 gate vbp vbn VIN driver",
        "xpass VIN VOUT gate VIN pass_device",
        "xdiv VOUT fb 0 divider",
        "xw1 s1 0 cparasitic c=10f",
        "xw2 gate 0 cparasitic c=20f",
        "xw3 fb 0 cparasitic c=5f",
    ]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(5)]
    lines += [".option noopiter rshunt=1e12", ".control", "save v(xea.in_fb) v(xea.in_ref) v(VOUT)"]
    for code in CODES:
        for bit in range(5):
            level = env["VDD"] if code >> bit & 1 else "0"
            lines.append(f"alter vt{bit} dc = {level}")
        # Below 20 C the point is reached by a temperature sweep from 60 C, as in the offset bench,
        # since a fresh operating point at -20 C fails on the extracted core.
        if cold:
            step = (float(env["TEMP"]) - 60) / 8
            lines += [
                f"dc temp 60 {env['TEMP']} {step}",
                "let dd = v(xea.in_fb) - v(xea.in_ref)",
                "let vv = v(VOUT)",
                "let last = length(vv) - 1",
                "let d = dd[last]",
                "let vo = vv[last]",
            ]
        else:
            lines += ["op", "let d = v(xea.in_fb) - v(xea.in_ref)", "let vo = v(VOUT)"]
        lines += [
            f'echo "difference_{code} = $&d"',
            f'echo "vout_{code} = $&vo"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    output = run(env["DIR"], "core", "\n".join(lines))
    found = figures(output, [f"difference_{code}" for code in CODES] + [f"vout_{code}" for code in CODES])
    # an unsettled operating point leaves the inputs far apart
    for code in CODES:
        if abs(found[f"difference_{code}"]) > 0.05:
            raise MatchError(f"the core is out of regulation at code {code}")
    offset0 = found["difference_0"]
    weights = [found[f"difference_{1 << bit}"] - offset0 for bit in range(5)]
    return offset0, weights


def characterise_divider_and_comparator(env):
    """Divider ratio and current at 0.6 V, and the comparator's trip point while zeroing."""
    divider = "\n".join([
        "divider at 0.6 V",
        f".include {env['SAMPLE']}",
        f".include {env['NETLIST']}",
        "vout VOUT 0 0.6",
        "xdiv VOUT fb 0 divider",
        ".control",
        "op",
        "let ratio = v(fb)/0.6",
        "let total = 0.6/abs(i(vout))",
        'echo "ratio = $&ratio"',
        'echo "total = $&total"',
        ".endc",
        ".end",
        "",
    ])
    found = figures(run(env["DIR"], "divider", divider), ["ratio", "total"])

    # s1 floats on the comparator alone, which zeroing closes on its trip point
    comparator = "\n".join([
        "comparator while zeroing",
        f".include {env['SAMPLE']}",
        f".include {env['NETLIST']}",
        "vsup VIN 0 {vdd}",
        "xcmp VIN 0 s1 VIN VIN cmp comparator",
        ".control",
        "op",
        "let trip = v(s1)/$&vdd_c",
        'echo "trip = $&trip"',
        ".endc",
        ".csparam vdd_c = {vdd}",
        ".end",
        "",
    ])
    found.update(figures(run(env["DIR"], "comparator", comparator), ["trip"]))
    return found


def regulator_deck(env, title, body):
    return "\n".join([
        title,
        f".include {env['SAMPLE']}",
        body,
        ".param iload=1m cload=100p",
        "vsup sup 0 pwl(0 0 10u {vdd})",
        "rsup sup VIN 0.5",
        "vref refs 0 0.12",
        "rref refs VREF 10k",
        "vclk clks 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)",
        "rclk clks CLK 1k",
        "rload VOUT 0 {0.6/iload}",
        "cl VOUT 0 {cload}",
        "xwready READY 0 cparasitic c=20f",
    ])


def control_section(lines):
    """A control section and the deck's end."""
    return "\n" + "\n".join([".control"] + lines + [".endc", ".csparam vdd_c = {vdd}", ".end", ""])


def measure_lines(prefix, half):
    return [
        "tran 100n 260u 0 100n",
        "meas tran vend avg v(VOUT) from=240u to=260u",
        "let vout_mv = 1e3*vend",
        f'echo "{prefix}_vout_mv = $&vout_mv"',
        f"let half = {half:.6g}",
    ] + [f"meas tran b{bit} find v(xdut.t{bit}) at=255u" for bit in range(5)] + [
        "let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)",
        f'echo "{prefix}_code = $&code"',
    ]


def transistor_run(env):
    half = float(env["VDD"]) / 2
    control = controller_include(env["DIR"])
    body = "\n".join([
        f".include {env['NETLIST']}",
        f".include {KIT_CELLS}",
        f".include {ROOT}/ip/meridian_trim.spice",
        f".include {control}",
        "ren VIN EN 10k",
        "xdut VIN 0 VOUT VREF CLK EN READY meridian_trim",
    ])
    deck = regulator_deck(env, "regulator, transistors", body)
    deck += control_section([
        "save v(VOUT) v(xdut.rst_n)" + "".join(f" v(xdut.t{bit})" for bit in range(5)),
    ] + measure_lines("transistor", half) + [
        f"meas tran reset_us when v(xdut.rst_n)={half:.6g} rise=1",
        "let reset_us = 1e6*reset_us",
        'echo "reset_us = $&reset_us"',
    ])
    output = run(env["DIR"], "transistors", deck)
    return figures(output, ["transistor_vout_mv", "transistor_code", "reset_us"])


def model_run(env, offset0, weights, blocks, reset_us):
    half = float(env["VDD"]) / 2
    control = controller_include(env["DIR"])
    weight_text = " ".join(f"weight{bit}={weight:.6g}" for bit, weight in enumerate(weights))
    body = "\n".join([
        f".include {KIT_CELLS}",
        f".include {control}",
        f".include {ROOT}/model/meridian_trim_model.spice",
        f".model ea_fit ea_model offset0={offset0:.6g} {weight_text}",
        f".model comparator_fit comparator_model trip={blocks['trip']:.6g}",
        ".model output_fit output_stage_model",
        f".model divider_fit divider_model ratio={blocks['ratio']:.6g} total={blocks['total']:.6g}",
        f"vrst rst_n 0 pwl(0 0 {reset_us:.4g}u 0 {reset_us + 0.02:.4g}u {{vdd}})",
        "xdut VIN 0 VOUT VREF CLK rst_n READY meridian_trim_model",
    ])
    deck = regulator_deck(env, "regulator, model", body)
    deck += control_section(["save v(VOUT)" + "".join(f" v(xdut.t{bit})" for bit in range(5))]
                            + measure_lines("model", half))
    built = [os.path.join(ROOT, "build/model", f"{name}.osdi") for name in MODELS]
    for path in built:
        if not os.path.exists(path):
            raise MatchError(f"{path} is missing: run make model")
    output = run(env["DIR"], "model", deck, [f"osdi {path}" for path in built])
    return figures(output, ["model_vout_mv", "model_code"])


def main():
    try:
        env = environment()
        env["SAMPLE"] = sample_header(env, SEED)
        log(f"{env['CORNER']}: mismatch sample {SEED}")
        offset0, weights = characterise_core(env)
        log(f"core: {1e3 * offset0:.3f} mV at code 0, bit weights "
            + " ".join(f"{1e3 * weight:.3f}" for weight in weights) + " mV")
        blocks = characterise_divider_and_comparator(env)
        log(f"divider ratio {blocks['ratio']:.5f}, {blocks['total'] / 1e3:.1f} kohm; "
            f"trip at {blocks['trip']:.3f} of the supply")
        transistors = transistor_run(env)
        model = model_run(env, offset0, weights, blocks, transistors["reset_us"])
    except MatchError as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {1e3 * (offset0 + sum(weights) / 2):.6g}")
    print(f"step_mv = {1e3 * sum(weights) / 31:.6g}")
    print(f"transistor_vout_mv = {transistors['transistor_vout_mv']:.6g}")
    print(f"transistor_code = {transistors['transistor_code']:.0f}")
    print(f"model_vout_mv = {model['model_vout_mv']:.6g}")
    print(f"model_code = {model['model_code']:.0f}")
    print(f"vout_diff_mv = {abs(model['model_vout_mv'] - transistors['transistor_vout_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
