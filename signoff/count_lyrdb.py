# Count the items of a KLayout report database (.lyrdb) per category.
# Usage: $PYTHON_EXE count_lyrdb.py <report.lyrdb>
# Prints "<category>: <n>  -- <description>" per category with items and "KLAYOUT_DRC <total>";
# exit 1 if total > 0, 2 if the file cannot be read.
import sys
import klayout.rdb as rdb

db = rdb.ReportDatabase("")
try:
    db.load(sys.argv[1])
except Exception as e:
    print(f"KLAYOUT_DRC ERROR cannot read {sys.argv[1]}: {e}")
    sys.exit(2)
total = 0
for cat in db.each_category():
    def count(c):
        return c.num_items() if c.num_items() is not None else 0
    n = count(cat)
    if n:
        print(f"{cat.name()}: {n}  -- {cat.description}")
        total += n
print(f"KLAYOUT_DRC {total}")
sys.exit(1 if total else 0)
