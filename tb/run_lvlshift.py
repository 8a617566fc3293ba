#!/usr/bin/env python3
"""Plain-ngspice run of benches/lvlshift.sp at the corners of signoff/corners.toml.

Netlists xschem/kat_lvlshift.sch and xschem/kat_lvlshift_on.sch into build/xschem/, then for each
corner writes build/lvlshift/CORNER/deck.sp (the kit's models for that corner, .temp, vdd and the
corner's params, the two netlists, then the bench) and prints the bench's figures.

    python3 tb/run_lvlshift.py [--corners FILE] [tt slow fast]    exit 1 on a failed netlist or simulation
    (--corners: another TOML of [[corner]] tables, for corners beyond the specification's)
"""
import os, re, shutil, subprocess, sys, tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
CELLS = ["kat_lvlshift", "kat_lvlshift_on"]


def netlist():
    out = os.path.join(ROOT, "build", "xschem")
    os.makedirs(out, exist_ok=True)
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    paths = []
    for c in CELLS:
        sp = os.path.join(out, c + ".spice")
        if os.path.exists(sp):
            os.remove(sp)
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", os.path.join(KIT, "libs.tech/xschem/xschemrc"),
                        "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", out, "-N", c + ".spice",
                        os.path.join(ROOT, "xschem", c + ".sch")], env=env, cwd=out,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        if not os.path.exists(sp) or f".subckt {c} VDDD VDDA VSS IN OUT" not in open(sp).read():
            sys.exit(f"xschem did not netlist {c}")
        paths.append(sp)
    return paths


def run(corner, nets, bench):
    d = os.path.join(ROOT, "build", "lvlshift", corner["name"])
    os.makedirs(d, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), d)
    p = corner["process"]
    head = [f".lib cornerMOSlv.lib mos_{p}", f".lib cornerMOShv.lib mos_{p}",
            f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}", f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}"]
    head += [f".param {k}={v}" for k, v in corner.get("params", {}).items()]
    head += [f".include {n}" for n in nets]
    lines = open(bench).read().split("\n")
    deck = [lines[0]] + head + lines[1:]
    open(os.path.join(d, "deck.sp"), "w").write("\n".join(deck))
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True, text=True)
    log = r.stdout + r.stderr
    open(os.path.join(d, "run.log"), "w").write(log)
    figs = dict(re.findall(r"^(\w+) = (\S+)\s*$", log, re.M))
    details = [l for l in log.splitlines() if l.startswith("detail:")]
    bad = r.returncode != 0 or re.search(r"^Error|error:|failed", log, re.M | re.I)
    return corner, figs, details, bad


def main():
    args = sys.argv[1:]
    cfile = os.path.join(ROOT, "signoff", "corners.toml")
    if args[:1] == ["--corners"]:
        cfile, args = args[1], args[2:]
    corners = tomllib.load(open(cfile, "rb"))["corner"]
    want = args or [c["name"] for c in corners]
    nets = netlist()
    bench = os.path.join(ROOT, "benches", "lvlshift.sp")
    fail = 0
    with ThreadPoolExecutor(max_workers=len(want)) as ex:
        for corner, figs, details, bad in ex.map(lambda c: run(c, nets, bench), [c for c in corners if c["name"] in want]):
            print(f"[{corner['name']}] {corner['process']} VDDA {corner['vdd']} V, "
                  f"VDDD {corner.get('params', {}).get('vddd')} V, {corner['temp']} C")
            for l in details:
                print("   ", l)
            for k in ("tpd_ns", "idd_static_na", "wake_ok"):
                print(f"    {k} = {figs.get(k, 'MISSING')}")
                fail |= k not in figs
            if bad:
                print("    simulation reported an error, see build/lvlshift/%s/run.log" % corner["name"])
                fail = 1
    sys.exit(1 if fail else 0)


if __name__ == "__main__":
    main()
