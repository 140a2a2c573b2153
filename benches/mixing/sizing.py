import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
# the codes at which the harmonic bench's search ended on the extracted cell
CODES = {"tt": 29, "slow_hot": 27, "slow_cold": 31, "fast_cold": 30}
CELLS = ("harmonic_gen", "rf_pair", "rf_coupling", "bias_res", "term_res", "gain_switch")
STEP = 0.5e-6 / 19600
SETTLE = 200e-9
WINDOW = 0.5e-6
# the design as chosen; each variant of sizing.toml changes some of these
DESIGN = dict(
    code=None, source_w="384u", source_l="1u", source_fingers=48,
    mirror_w="1u", mirror_l="0.25u", mirror_in=2, mirror_out=48, ideal_share=None,
    bias="replica", bias_pmos="w=8u l=1u ng=2", vbrf=0.95, vref=None, x_res="97u", ref_res="145.7u",
    load_l="120.6u", shunt_l="2.45u", rf_l=None, gain=1, prf=-25,
    amp_w="4u", amp_l="1u", amp_fingers=2, amp_load_w="2u", amp_load_l="1u", miller="0.3p")
# reference branch: name, TAIL bit (None for the base), size
REFERENCE = [("base", None, "w=20u l=1u ng=4"), ("b5", 5, "w=20u l=1u ng=4"), ("b4", 4, "w=10u l=1u ng=2"),
             ("b3", 3, "w=5u l=1u ng=1"), ("b2", 2, "w=3u l=1u ng=1"), ("b1", 1, "w=1.7u l=1u ng=1"),
             ("b0", 0, "w=0.9u l=1u ng=1")]


class SizingError(Exception):
    pass


def corner_lines(corner):
    return (HERE / f"corner_{corner}.inc").read_text().splitlines()


def deck(corner, p):
    code = CODES[corner] if p["code"] is None else p["code"]
    open_circuit = 2 * math.sqrt(0.2 * 10 ** (p["prf"] / 10))
    lines = [f"mixing stage sizing, {corner}"] + corner_lines(corner)
    lines += [f".include {cell}.spice" for cell in CELLS]
    lines += ["vsup vdd 0 {vdd}", "ibias vdd ibias 20u", "vtail x xt 0", "vstrobe strobe 0 0",
              "xhg xt lop lon ibias tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp vdd 0 harmonic_gen"]
    lines += [f"vt{k} tail{k} 0 {{vdd * {(code >> k) & 1}}}" for k in range(6)]

    # lo, rf and if as in the study
    lines += ["vlp lps 0 sin(0 0.1415 1.225g)", "vln lns 0 sin(0 -0.1415 1.225g)", "rlp lps lop 50", "rln lns lon 50",
              f"vrp1 rp1 0 sin(0 {open_circuit / 2} 2.454g)", f"vrp2 rp2 rp1 sin(0 {open_circuit / 2} 2.456g)",
              f"vrn1 rn1 0 sin(0 {-open_circuit / 2} 2.454g)", f"vrn2 rn2 rn1 sin(0 {-open_circuit / 2} 2.456g)",
              "rrp rp2 rfp 50", "rrn rn2 rfn 50", "xterm rfp 0 rfn term_res",
              "xcp rgp rfp rf_coupling", "xcn rgn rfn rf_coupling", "xbr rgp vbrf rgn 0 bias_res",
              "rlp_ifp ifp 0 10k", "clp_ifp ifp 0 1p", "rlp_ifn ifn 0 10k", "clp_ifn ifn 0 1p"]

    # rf pair, loads, shunt and switch
    if p["rf_l"] is None:
        lines.append("xrf ifn ifp rgp rgn x 0 rf_pair")
    else:
        lines += [f"xrf1 ifn rgp x 0 sg13_lv_nmos w=128u l={p['rf_l']} ng=32",
                  f"xrf2 ifp rgn x 0 sg13_lv_nmos w=128u l={p['rf_l']} ng=32"]
    lines += [f"xl1 ifp cm 0 rppd w=1u l={p['load_l']}", f"xl2 ifn cm 0 rppd w=1u l={p['load_l']}",
              f"xs1 ifp s1 0 rppd w=1u l={p['shunt_l']}", f"xs2 s1 shp 0 rppd w=1u l={p['shunt_l']}",
              f"xs3 ifn s3 0 rppd w=1u l={p['shunt_l']}", f"xs4 s3 shn 0 rppd w=1u l={p['shunt_l']}",
              f"vgl gain_low 0 {{vdd * {1 - p['gain']}}}", "xsw shp shn gain_low vdd 0 gain_switch"]
    size = f"w={p['source_w']} l={p['source_l']} ng={p['source_fingers']}"
    lines += [f"xsp ifp pg vdd vdd sg13_lv_pmos {size}", f"xsn ifn pg vdd vdd sg13_lv_pmos {size}"]

    # injection
    lines.append("vinj x xinj 0")
    if p["ideal_share"] is not None:
        lines.append(f"binj vdd xinj i = {p['ideal_share'] * 20e-6 * (32 + code)}")
    else:
        for name, bit, sizes in REFERENCE:
            if bit is None:
                lines.append(f"xr_{name} iinj ibias 0 0 sg13_lv_nmos {sizes}")
            else:
                lines += [f"xr_{name} d_{name} ibias 0 0 sg13_lv_nmos {sizes}",
                          f"xs_{name} iinj tail{bit} d_{name} 0 sg13_lv_nmos w=2u l=0.13u ng=2"]
        finger = float(p["mirror_w"].rstrip("u"))
        lines += [f"xmi iinj iinj vdd vdd sg13_lv_pmos w={finger * p['mirror_in']:g}u l={p['mirror_l']} ng={p['mirror_in']}",
                  f"xmo xinj iinj vdd vdd sg13_lv_pmos w={finger * p['mirror_out']:g}u l={p['mirror_l']} ng={p['mirror_out']}"]

    # rf gate bias and common-mode reference
    if p["bias"] == "replica":
        lines += ["xbn pbr ibias 0 0 sg13_lv_nmos w=20u l=1u ng=4", f"xbp pbr pbr vdd vdd sg13_lv_pmos {p['bias_pmos']}",
                  f"xbx vbrf pbr vdd vdd sg13_lv_pmos {p['bias_pmos']}", "xrep vbrf vbrf xr 0 sg13_lv_nmos w=32u l=0.13u ng=8",
                  f"xrx xr 0 0 rppd w=1u l={p['x_res']}"]
    else:
        lines.append(f"vbias vbrf 0 {p['vbrf']}")
    if p["vref"] is None:
        lines += [f"xbr2 vref pbr vdd vdd sg13_lv_pmos {p['bias_pmos']}", f"xrr vref 0 0 rppd w=1u l={p['ref_res']}"]
        if p["bias"] != "replica":
            lines += ["xbn pbr ibias 0 0 sg13_lv_nmos w=20u l=1u ng=4", f"xbp pbr pbr vdd vdd sg13_lv_pmos {p['bias_pmos']}"]
    else:
        lines.append(f"vref vref 0 {p['vref']}")

    # common-mode amplifier
    amp = f"w={p['amp_w']} l={p['amp_l']} ng={p['amp_fingers']}"
    load = f"w={p['amp_load_w']} l={p['amp_load_l']} ng=1"
    lines += [f"xa1 o1 cm ot 0 sg13_lv_nmos {amp}", f"xa2 pg vref ot 0 sg13_lv_nmos {amp}",
              f"xa3 o1 o1 vdd vdd sg13_lv_pmos {load}", f"xa4 pg o1 vdd vdd sg13_lv_pmos {load}",
              "xat ot ibias 0 0 sg13_lv_nmos w=5u l=1u ng=1", f"cm1 pg ifp {p['miller']}", f"cm2 pg ifn {p['miller']}"]

    lines += [".control", "set num_threads=1", "set numdgt=15", "set wr_singlescale", "set wr_vecnames", "op",
              "let share = -i(vinj) / i(vtail)", "echo share = $&share", "echo x_op_v = $&v(x)",
              "echo cm_op_v = $&v(cm)",
              f"tran {STEP} {SETTLE + WINDOW} {SETTLE} {STEP}", "linearize",
              "let vif = v(ifp) - v(ifn)", "let vrf = v(rfp) - v(rfn)", "wrdata if.txt vif vrf", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, corner, p, runs):
    folder = runs / f"{name}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    for cell in CELLS:
        shutil.copy(ROOT / "build" / f"{cell}.spice", folder)
    (folder / "sizing.sp").write_text(deck(corner, p))
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    log = subprocess.run(["ngspice", "-b", "sizing.sp"], cwd=folder, capture_output=True, text=True, env=env)
    text = log.stdout + log.stderr
    (folder / "run.log").write_text(text)
    if log.returncode or re.search(r"^(Error|ERROR)", text, re.M):
        raise SizingError(f"{folder}: ngspice failed")
    mode = "high" if p["gain"] else "low"
    post = subprocess.run([sys.executable, str(HERE / "conversion.py"), "--f-lo", "1.225e9", "--tones", "2.454e9,2.456e9",
                           "--length", str(WINDOW), "--window", f"{mode}={SETTLE}", str(folder / "if.txt")],
                          capture_output=True, text=True)
    if post.returncode:
        raise SizingError(f"{folder}: {post.stderr.strip()}")
    figures = dict(line.split(" = ") for line in post.stdout.splitlines())
    found = {key: re.search(rf"^{key} = (\S+)", text, re.M) for key in ("share", "x_op_v", "cm_op_v")}
    if not all(found.values()):
        raise SizingError(f"{folder}: an operating-point figure is missing")
    return (f"{name:18s} {corner:10s} gain_{mode} {float(figures[f'gain_{mode}_db']):6.2f} dB  "
            f"iip3 {float(figures[f'iip3_{mode}_dbm']):6.2f} dBm  share {float(found['share'].group(1)):.3f}  "
            f"X {float(found['x_op_v'].group(1)):.3f} V  CM {float(found['cm_op_v'].group(1)):.3f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing.py", description="the mixing stage's sizing runs of sizing.toml")
    parser.add_argument("--variants", default=str(HERE / "sizing.toml"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "mixing" / "sizing"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("names", nargs="*", help="variants to run (default all)")
    args = parser.parse_args(argv)
    table = tomllib.loads(Path(args.variants).read_text())
    names = args.names or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        parser.error(f"names: no variant {', '.join(unknown)} in {args.variants}")
    jobs = []
    for name in names:
        entry = dict(table[name])
        corners = entry.pop("corners", list(CORNERS))
        wrong = [key for key in entry if key not in DESIGN]
        if wrong:
            parser.error(f"{args.variants} [{name}]: unknown keys {', '.join(wrong)}")
        jobs += [(name, corner, dict(DESIGN, **entry)) for corner in corners]
    failed = False
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run, name, corner, p, Path(args.runs)) for name, corner, p in jobs]
        for future in futures:
            try:
                print(future.result(), flush=True)
            except SizingError as error:
                print(f"sizing: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
