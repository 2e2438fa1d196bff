"""Sign-off of one cell: generator determinism and status, Magic and KLayout DRC alone and abutted,
LVS from the GDS and the .mag, LEF tracks, the bench before and after layout."""
import os

from harness import sh, record, fresh, last, TEST, BUILD, BIN, PY, ROOT, gds_of, pex_of
from checks.common import GEN, MAGVIEW, magic_drc, klayout_drc, lvs, rows, bench, solver_optimal, same_files


def check_cell(cell, logic):
    run = fresh(os.path.join(TEST, "cell", cell))
    gds = gds_of(GEN, cell)
    mag = gds[:-4] + ".mag"
    lef = gds[:-4] + ".lef"
    # determinism: a second run into another folder gives byte-identical views
    again = fresh(os.path.join(run, "again"))
    rc, out = sh([BIN, "--out", again, f"cells/{cell}"])
    same = rc == 0 and not same_files([(os.path.join(GEN, cell, f), os.path.join(again, cell, f))
                                       for f in os.listdir(os.path.join(GEN, cell))])
    record(f"{cell}: two generator runs give byte-identical files", same)
    report = open(os.path.join(GEN, cell, "report.txt")).read()
    if logic:
        record(f"{cell}: CP-SAT status", solver_optimal(report), last(report, "solver geometry"))
        record(f"{cell}: greedy baseline legal in the model", "greedy model violations 0" in report,
               last(report, r"^width") + "; " + last(report, r"^output"))
    # Magic drc(full) on the cell between taps, from the GDS and from Magic's own view (.mag)
    between = rows("between_taps", gds, run, f"{cell}_between_taps")
    rc, count, _ = magic_drc(between, f"{cell}_between_taps", os.path.join(run, "drc_between"))
    record(f"{cell}: Magic DRC, cell between taps (GDS)", rc == 0 and count == "DRC_COUNT 0", count)
    between = rows("between_taps", gds_of(MAGVIEW, cell), run, f"{cell}_mag_between_taps", lib=MAGVIEW)
    rc, count, _ = magic_drc(between, f"{cell}_mag_between_taps", os.path.join(run, "drc_mag"))
    record(f"{cell}: Magic DRC, cell between taps (.mag view)", rc == 0 and count == "DRC_COUNT 0", count)
    rc, count, _ = klayout_drc(gds, f"minirail__{cell}", os.path.join(run, "kdrc"))
    record(f"{cell}: KLayout DRC (feol, beol, offgrid)", rc == 0 and count == "KLAYOUT_DRC 0", count)
    # abutment: itself, mirrored, the tap and fill; the next row flipped
    abut = rows("abut_rows", gds, run, f"{cell}_abut_rows")
    rc, count, _ = magic_drc(abut, f"{cell}_abut_rows", os.path.join(run, "drc_abut"))
    record(f"{cell}: Magic DRC, abutted and flipped rows", rc == 0 and count == "DRC_COUNT 0", count)
    rc, count, _ = klayout_drc(abut, f"{cell}_abut_rows", os.path.join(run, "kdrc_abut"))
    record(f"{cell}: KLayout DRC, abutted and flipped rows", rc == 0 and count == "KLAYOUT_DRC 0", count)
    for view in (gds, mag):
        rc, line = lvs(view, f"minirail__{cell}", f"cells/{cell}/{cell}.cdl", os.path.join(run, "lvs_" + view[-3:]))
        record(f"{cell}: LVS against the CDL ({view[-3:]})", rc == 0, line)
    rc, out = sh([PY, "signoff/check_lef_tracks.py", lef])
    record(f"{cell}: LEF pins on tracks, SITE and SIZE", rc == 0, last(out, "LEF_TRACKS"))
    tb = os.path.join(ROOT, "cells", cell, f"tb_{cell}.spice")
    if os.path.isfile(tb):
        rc1, pre, _ = bench(cell, f"cells/{cell}/{cell}.cdl", os.path.join(run, "bench_pre"))
        rc2, post, _ = bench(cell, pex_of(cell), os.path.join(run, "bench_post"))
        ps = lambda v, k, s: f"{float(v[k]) * s:.1f}" if k in v else "?"
        if "c_rise_F" in pre:  # an antenna diode: its capacitance, reverse current and forward clamp
            figures = lambda v: (f"C rise {ps(v, 'c_rise_F', 1e15)} fF, reverse {ps(v, 'i_reverse_1v8_A', 1e15)} fA at "
                                 f"1.8 V, forward {ps(v, 'v_forward_10uA_V', 1e3)} mV at 10 uA")
            record(f"{cell}: bench pre-layout (CDL)", rc1 == 0, figures(pre))
            record(f"{cell}: bench post-layout (Magic extraction, C)", rc2 == 0, figures(post))
            return
        if "hi_drop_1uA_V" in pre:  # a tie cell: its levels under load, no delay or switching energy
            figures = lambda v: (f"HI drop {ps(v, 'hi_drop_1uA_V', 1e3)} mV, LO rise {ps(v, 'lo_rise_1uA_V', 1e3)} mV at 1 uA, "
                                 f"static {ps(v, 'pstatic_W', 1e15)} fW")
            record(f"{cell}: bench pre-layout (CDL)", rc1 == 0, figures(pre))
            record(f"{cell}: bench post-layout (Magic extraction, C)", rc2 == 0, figures(post))
            return
        record(f"{cell}: bench pre-layout (CDL)", rc1 == 0,
               f"tpd {ps(pre, 'tpd_s', 1e12)} ps, E/transition {ps(pre, 'e_avg_per_transition_J', 1e15)} fJ")
        record(f"{cell}: bench post-layout (Magic extraction, C)", rc2 == 0,
               f"tpd {ps(post, 'tpd_s', 1e12)} ps (pre {ps(pre, 'tpd_s', 1e12)}), "
               f"E/transition {ps(post, 'e_avg_per_transition_J', 1e15)} fJ (pre {ps(pre, 'e_avg_per_transition_J', 1e15)})")
