import argparse
import math
import os
import re
import sys
from pathlib import Path

EPS0 = 8.8541878176e-12
EPSSI = 11.8 * EPS0
CHARGE = 1.6021918e-19
BOLTZMANN = 1.3806505e-23
# tt runs at the model cards' reference temperature (TR = 27 C), so no temperature scaling applies
KELVIN = 300.15
CORNER = "mos_tt"
# card and PSP's field weight of the inversion charge (eta_mu) for each switch device
DEVICES = {"XMN": ("sg13g2_lv_nmos_psp", 0.5), "XMP": ("sg13g2_lv_pmos_psp", 1 / 3)}


class HandError(Exception):
    pass


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HandError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def card(text, model):
    """The raw `name = value` pairs of one .model card."""
    match = re.search(rf"^\.model\s+{model}\s+\S+(.*?)(?=^\s*$|^\.model|^\*)", text, re.M | re.S)
    if not match:
        raise HandError(f"no .model {model} in the parameter library")
    body = match.group(1).replace("\n+", " ")
    return dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", body))


def factors(text, section):
    match = re.search(rf"^\.LIB\s+{section}\b(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not match:
        raise HandError(f"no .LIB {section} in the corner library")
    return {name: float(value) for name, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", match.group(1))}


def evaluate(raw, corner, name):
    if name not in raw:
        raise HandError(f"the model card has no {name}")
    names = dict(corner, pre_layout=1.0)
    try:
        return float(eval(raw[name].strip("'"), {"__builtins__": {}}, names))
    except Exception as error:
        raise HandError(f"{name} = {raw[name]} not evaluated ({error})") from None


def read_op(path):
    """vth_n and vth_p from the switch_op lines of the op run's log."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise HandError(f"{path}: no such file") from None
    found = {}
    for key in ("vth_n", "vth_p", "ron_op"):
        match = re.search(rf"^switch_op {key} (\S+)$", text, re.M)
        if not match:
            raise HandError(f"{path}: no switch_op {key} line")
        try:
            found[key] = float(match.group(1))
        except ValueError:
            raise HandError(f"{path}: switch_op {key} {match.group(1)!r} is not a number") from None
    return found


def sizes(path):
    """w (m), l (m) and ng of XMN and XMP from the switch netlist."""
    text = Path(path).read_text()
    found = {}
    for name in DEVICES:
        match = re.search(rf"^{name}\s.*\bw=(\S+)u l=(\S+)u ng=(\d+)", text, re.M)
        if not match:
            raise HandError(f"{path}: no {name} card with w, l and ng")
        found[name] = (float(match.group(1)) * 1e-6, float(match.group(2)) * 1e-6, int(match.group(3)))
    return found


def conductance(raw, corner, w, l, ng, drive, vsb, vth, eta, show):
    """Channel conductance at Vds = 0 in three steps, each printed."""
    p = lambda name: evaluate(raw, corner, name)  # noqa: E731
    width = w / ng
    cox = EPS0 * p("epsroxo") / p("toxo")

    # textbook: uo Cox W / (L - 2 LAP) times the overdrive
    overdrive = drive - vth
    l_eff = l - 2 * p("lap")
    beta_text = p("uo") * cox * w / l_eff
    show(f"Cox = eps0 {p('epsroxo')} / toxo {p('toxo') * 1e9:.4f} nm = {cox * 1e3:.3f} fF/um2")
    show(f"uo = {p('uo') * 1e4:.1f} cm2/Vs, L - 2 LAP = {l_eff * 1e9:.1f} nm, W = {w * 1e6:.1f} um")
    show(f"overdrive = {drive:.3f} - {vth:.4f} = {overdrive:.4f} V")
    textbook = beta_text * max(overdrive, 0.0)
    show(f"textbook: beta = {beta_text:.4f} A/V2, g = {textbook * 1e3:.3f} mS")

    # PSP's electrical length and width, lateral doping profile and width terms
    i_l, i_w = 1e-6 / l, 1e-6 / width
    l_e = l + p("lvaro") * (1 + p("lvarl") * i_l) * (1 + p("lvarw") * i_w) - 2 * p("lap")
    w_e = width - 2 * p("wot")
    i_le, i_we = 1e-6 / l_e, 1e-6 / w_e
    fbet1 = p("fbet1") * (1 + p("fbet1w") * i_we)
    lp1 = p("lp1") * max(1 + p("lp1w") * i_we, 1e-3)
    gpe = 1 + fbet1 * lp1 / l_e * (1 - math.exp(-l_e / lp1)) + p("fbet2") * p("lp2") / l_e * (1 - math.exp(-l_e / p("lp2")))
    gwe = 1 + p("betw1") * i_we + p("betw2") * i_we * math.log(1 + w_e / p("wbet"))
    beta_finger = p("uo") * cox * w_e / (gpe * l_e) * gwe
    show(f"L_E = {l_e * 1e9:.1f} nm, W_E = {w_e * 1e6:.3f} um a finger, GPE = {gpe:.4f}, GWE = {gwe:.4f}")
    show(f"geometry: beta = {ng * beta_finger:.4f} A/V2, g = {ng * beta_finger * max(overdrive, 0.0) * 1e3:.3f} mS")

    # body factor and surface potential at threshold
    gamma = math.sqrt(2 * CHARGE * EPSSI * p("nsubo")) / cox
    thermal = BOLTZMANN * KELVIN / CHARGE
    gap = 1.179 - 9.025e-5 * KELVIN - 3.05e-7 * KELVIN ** 2
    factor = (1.045 + 4.5e-4 * KELVIN) * (0.523 + 1.4e-3 * KELVIN - 1.48e-6 * KELVIN ** 2) * KELVIN ** 2 / 9.0e4
    dphib = p("dphibo") + p("dphibl") * i_le ** p("dphiblexp") + p("dphibw") * i_we + p("dphiblw") * i_le * i_we
    phib = gap + dphib + 2 * thermal * math.log(p("nsubo") * factor ** -0.75 * 4.0e-26)
    bulk = gamma * math.sqrt(phib + vsb)

    # in strong inversion the surface potential stands 2 phit ln(qi / (gamma sqrt(phit))) above its
    # value at threshold, and that rise with the bulk charge it adds comes off the overdrive; taking
    # the whole overdrive as inversion charge gave 0.57 of the model's on-resistance
    slope = 1 + gamma / (2 * math.sqrt(phib + vsb))
    charge = max(overdrive, 0.0)
    rise = 0.0
    for _ in range(50):
        rise = 2 * thermal * math.log(max(charge, 1e-6) / (gamma * math.sqrt(thermal)))
        charge = max(overdrive - slope * max(rise, 0.0), 0.0)
    geometric = ng * beta_finger * charge
    show(f"surface potential rise = {rise * 1e3:.1f} mV, slope = {slope:.4f}, qi = {charge:.4f} V")

    # mobility reduction: vertical field, Coulomb scattering, series resistance
    field = 1e-8 * cox / EPSSI * (bulk + eta * charge)
    mue = p("mueo") * (1 + p("muew") * i_we)
    themu = p("themuo")
    cs = (p("cso") + p("csl") * i_le ** p("cslexp")) * (1 + p("csw") * i_we) * (1 + p("cslw") * i_le * i_we)
    xcor = p("xcoro") * (1 + p("xcorl") * i_le) * (1 + p("xcorw") * i_we) * (1 + p("xcorlw") * i_le * i_we)
    rxcor = (1 + 0.2 * xcor * vsb) / (1 + xcor * vsb)
    rs = p("rsw1") * i_we * (1 + p("rsw2") * i_we)
    rsb = p("rsbo")
    rhob = 1 + rsb * vsb if rsb >= 0 else 1 / (1 - rsb * vsb)
    rsg = p("rsgo")
    gate_term = 1 / (1 + rsg * charge) if rsg >= 0 else 1 - rsg * charge
    field_term = (field * mue) ** themu
    coulomb = cs * (bulk / (bulk + charge)) ** p("thecso") if charge > 0 else cs
    series = 2 * beta_finger * rs * rhob * gate_term * charge
    gmob = (1 + field_term + coulomb + series) * rxcor
    show(f"gamma = {gamma:.4f} V^0.5, phib = {phib:.4f} V, qb = {bulk:.4f} V, qi = {charge:.4f} V")
    show(f"E_eff = {field:.4f} MV/cm, MUE = {mue:.4f}, THEMU = {themu:.4f}, field term = {field_term:.4f}")
    show(f"CS = {cs:.3f}, THECS = {p('thecso'):.4f}, Coulomb term = {coulomb:.4f}")
    show(f"RS = {rs:.2f} ohm a finger, series term = {series:.4f}, Rxcor = {rxcor:.4f}")
    reduced = geometric / gmob
    show(f"Gmob = {gmob:.4f}, g = {reduced * 1e3:.3f} mS")
    return textbook, geometric, reduced


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hand.py", description="the switch's on-resistance at tt, both sides at 0.75 V, by hand from the model cards")
    parser.add_argument("op", help="log of the op.sp run at tt")
    parser.add_argument("netlist", help="the switch's schematic netlist")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--common", type=float, default=0.75)
    args = parser.parse_args(argv)
    try:
        op = read_op(args.op)
        devices = sizes(args.netlist)
        corner = factors((models() / "cornerMOSlv.lib").read_text(), CORNER)
        library = (models() / "sg13g2_moslv_parm.lib").read_text()
        totals = [0.0, 0.0, 0.0]
        bias = {"XMN": (args.vdd - args.common, args.common, op["vth_n"]),
                "XMP": (args.common, args.vdd - args.common, op["vth_p"])}
        for name, (model, eta) in DEVICES.items():
            w, l, ng = devices[name]
            drive, vsb, vth = bias[name]
            print(f"{name} ({model}, w = {w * 1e6:g} um, l = {l * 1e6:g} um, ng = {ng}, |Vgs| = {drive:.3f} V, |Vsb| = {vsb:.3f} V)")
            raw = card(library, model)
            values = conductance(raw, corner, w, l, ng, drive, vsb, vth, eta, lambda line: print("  " + line))
            totals = [total + value for total, value in zip(totals, values)]
        for label, total in zip(("textbook", "geometry", "mobility"), totals):
            ron = 1 / total if total > 0 else math.inf
            print(f"ron_hand_{label}_ohm = {ron:.2f} ({ron / op['ron_op']:.3f} of the op's {op['ron_op']:.2f} ohm)")
    except (HandError, OSError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
