#!/usr/bin/env python3
"""Run the gm/ID sweep decks (gmid_nmos.sp, gmid_pmos.sp) with ngspice and print, for each
device case and temperature, Vgs, ID/W, gm/gds and vdsat at round gm/ID values.
Usage (from the project root): python3 sizing/gmid.py [work folder, default build/sizing]"""
import glob, os, shutil, subprocess, sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
work = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "sizing"))
os.makedirs(work, exist_ok=True)
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
shutil.copy(os.path.join(kit, ".spiceinit"), work)  # kit's model path and OSDI devices
env = dict(os.environ, PDK="ihp-sg13g2")
for deck in ("gmid_nmos.sp", "gmid_pmos.sp"):
    log = os.path.join(work, deck.replace(".sp", ".log"))
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", os.path.join(root, "sizing", deck)], cwd=work, env=env, stdout=f, stderr=subprocess.STDOUT)
    if rc or "rror" in open(log).read():
        sys.exit(f"{deck}: ngspice failed, see {log}")

def interp(rows, gmid):
    """Linear interpolation of each column at the given gm/ID (gm/ID falls as Vgs rises)."""
    for a, b in zip(rows, rows[1:]):
        if (a["gmid"] - gmid) * (b["gmid"] - gmid) <= 0 and a["gmid"] != b["gmid"]:
            f = (gmid - a["gmid"]) / (b["gmid"] - a["gmid"])
            return {k: a[k] + f * (b[k] - a[k]) for k in a}
    return None

files = sorted(glob.glob(os.path.join(work, "[np]_*_t*.dat")))
if len(files) != 16:
    sys.exit(f"expected 16 sweep files in {work}, found {len(files)}")
for path in files:
    lines = open(path).read().split("\n")
    names = lines[0].split()
    rows = [dict(zip(names, map(float, l.split()))) for l in lines[1:] if l.strip()]
    rows = [r for r in rows if r["idw"] > 1e-12]
    print(f"\n{os.path.basename(path)[:-4]}   (gm/ID 1/V, Vgs V, ID/W uA/um, gm/gds, vdsat mV)")
    for g in (8, 10, 12, 14, 16, 18, 20, 22, 24):
        r = interp(rows, g)
        if r:
            print(f"  {g:5.1f}  {abs(r['vgs']):6.3f}  {r['idw']*1e6:8.3f}  {r['gmgds']:7.1f}  {r['vdsat']*1e3:6.1f}")
        else:
            print(f"  {g:5.1f}  out of the swept range")
