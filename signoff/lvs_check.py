# Judge a netgen LVS output file (netgen exits 0 even on a mismatch).
# Usage: python3 lvs_check.py <netgen.out>
# Pass only if the last "Final result" line is exactly "Final result: Circuits match uniquely." and no
# property-error or "Netlists do not match" text appears. Prints "LVS PASS|FAIL <file>: <reason>"; exit 0/1.
import sys

path = sys.argv[1]
try:
    text = open(path, errors="replace").read()
except OSError as e:
    print(f"LVS FAIL {path}: cannot read ({e})")
    sys.exit(1)
finals = [l.strip() for l in text.splitlines() if l.startswith("Final result")]
bad = [s for s in ("Property errors were found", "with property errors", "Netlists do not match") if s in text]
if not finals:
    why = "no 'Final result' line"
elif finals[-1] != "Final result: Circuits match uniquely.":
    why = finals[-1]
elif bad:
    why = "; ".join(bad)
else:
    print(f"LVS PASS {path}: {finals[-1]}")
    sys.exit(0)
print(f"LVS FAIL {path}: {why}")
sys.exit(1)
