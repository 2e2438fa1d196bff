# LVS for a cell whose reference subckt has no devices (tap, fill): netgen answers "has no elements ... Not checked".
# Usage: python3 lvs_nodev.py <extracted.spice> <magic_extract.log> <ref.cdl> <ref_subckt>   (called by lvs.sh)
# Pass only if the extraction has no devices, its ports plus the ports Magic reports as shorted ("Ports "A" and "B" are
# electrically shorted") are exactly the reference pins, and no net joins a supply group with another: allowed
# groups are subsets of {VPWR,VPB} and {VGND,VNB} (LVS_ALLOWED_SHORTS="VPWR,VPB VGND,VNB"). Exit 2 if the ref has devices.
import os, re, sys

def subckt(path, name):
    lines, cur = [], None
    for raw in open(path, errors="replace"):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for l in lines:
        w = l.split()
        if not w or w[0].startswith("*"):
            continue
        k = w[0].lower()
        if k == ".subckt":
            cur = (w[1] == name) and ([p for p in w[2:] if "=" not in p], [])
            if cur:
                found = cur
        elif k == ".ends":
            if cur:
                return found
            cur = None
        elif cur:
            cur[1].append(l)
    sys.exit(f"LVS FAIL: no subckt {name} in {path}")

ext, log, ref, cell = sys.argv[1:5]
rports, rdev = subckt(ref, cell)
if rdev:
    sys.exit(2)  # not a no-device cell: lvs.sh uses lvs_check.py
eports, edev = subckt(ext, cell)
parent = {p: p for p in eports}
def find(p):
    parent.setdefault(p, p)
    while parent[p] != p:
        p = parent[p]
    return p
for a, b in re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', open(log, errors="replace").read()):
    parent[find(a)] = find(b)
groups = {}
for p in list(parent):
    groups.setdefault(find(p), set()).add(p)
allowed = [set(g.split(",")) for g in os.environ.get("LVS_ALLOWED_SHORTS", "VPWR,VPB VGND,VNB").split()]
errs = []
if edev:
    errs.append(f"layout has {len(edev)} devices: {edev[0]} ...")
if set(parent) != set(rports):
    errs.append(f"pins layout {sorted(parent)} != reference {sorted(rports)}")
for g in groups.values():
    if len(g) > 1 and not any(g <= a for a in allowed):
        errs.append(f"short between {sorted(g)}")
nets = " ".join("=".join(sorted(g)) for g in groups.values())
if errs:
    print(f"LVS FAIL {cell} (no-device cell): " + "; ".join(errs)); sys.exit(1)
print(f"LVS PASS {cell} (no-device cell, nets: {nets})")
