"""The plan of the independent arc check (tests/arc_check.py) for one cell: which instances to simulate (every
table point checked, the pins' capacitance, the leakage states) and the ngspice deck that does it.

Cell      a logic cell: one transient instance per (related pin, side state, slew, load), every supply pg_pin
          on its own source per instance, each input swinging its own level (input_signal_level or
          related_power_pin: a level shifter's A at VDDL), one DC instance per input state.  Internal power
          groups are read per related_pg_pin: a group naming one is compared with that supply's energy (with
          its related_bias_pin's: VPWR's includes VPB), a group naming none with every supply's.
TieCell   a tie cell: one DC operating point of the unloaded cell.
"""
import itertools
import os
import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
from arc_liberty import (TABLES_P, TABLES_T, ToolError, ev, libparse, names_in, num, parse_bool,  # noqa: E402
                         picks, pin_voltage, short, table_of)


# ------------------------------------------------------------------------------------------------
# netlist

def subckt_ports(path, names):
    if not os.path.isfile(path):
        raise ToolError(f"netlist {path} not found")
    cards = []
    for raw in open(path):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and cards:
            cards[-1] += " " + s[1:]
        else:
            cards.append(s)
    for c in cards:
        tok = c.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            for n in names:
                if tok[1].lower() == n.lower():
                    return tok[1], [t for t in tok[2:] if "=" not in t]
    raise ToolError(f"{path}: no .subckt {' or '.join(names)}")


# ------------------------------------------------------------------------------------------------
# the plan of one cell: instances, what each measures, the Liberty values to compare

class Cell:
    def __init__(self, lib, g, netlist):
        self.lib, self.g, self.name = lib, g, g.args[0]
        self.netlist = os.path.abspath(netlist)
        pins = g.find("pin")
        self.inputs = [p for p in pins if p.attrs.get("direction") == "input"]
        self.outputs = [p for p in pins if p.attrs.get("direction") in ("output", "inout")]
        self.in_names = [p.args[0] for p in self.inputs]
        self.pg = [(p.args[0], p.attrs.get("pg_type", ""), p.attrs.get("voltage_name", p.args[0]))
                   for p in g.find("pg_pin")]
        for n, _, v in self.pg:
            if v not in lib.vmap:
                raise ToolError(f"{self.name}: pg_pin {n}: no voltage_map for {v}")
        self.supplies = [n for n, _, v in self.pg if lib.vmap[v] != 0]   # per-instance sources
        self.grounds = [n for n, _, v in self.pg if lib.vmap[v] == 0]
        self.vpg = {n: lib.vmap[v] for n, _, v in self.pg}
        self.vin = {p.args[0]: pin_voltage(lib, g, p, "input") for p in self.inputs}
        self.vout = {p.args[0]: pin_voltage(lib, g, p, "output") for p in self.outputs}
        # per-supply internal power (related_pg_pin): a pg_pin's energy includes its related_bias_pin's
        # (VPWR: VPB); the load's C V^2 comes off the group of the output's related_power_pin
        self.bias = {p.args[0]: p.attrs["related_bias_pin"] for p in g.find("pg_pin") if "related_bias_pin" in p.attrs}
        self.out_pg = {p.args[0]: p.attrs.get("related_power_pin") for p in self.outputs}
        sub, ports = subckt_ports(self.netlist, [self.name, short(self.name)])
        self.subckt, self.ports = sub, ports
        known = {n.upper(): n for n in self.in_names + list(self.vout) + [n for n, _, _ in self.pg]}
        extra = [p for p in ports if p.upper() not in known]
        missing = [n for n in known.values() if n.upper() not in {p.upper() for p in ports}]
        if extra or missing:
            raise ToolError(f"{self.name}: subckt ports {ports} vs Liberty pins: "
                            f"not in Liberty {extra}, not in netlist {missing}")
        self.inst = []     # transient instances
        self.leak = []     # DC instances (input states)
        self.arcs = []
        self._plan()

    # -- instances
    def _tran(self, pin, side, slew, load, out):
        key = (pin, tuple(sorted(side.items())), round(slew, 9), round(load, 12), out)
        for k, x in enumerate(self.inst):
            if x["key"] == key:
                return k
        self.inst.append({"key": key, "pin": pin, "side": dict(side), "slew": slew, "load": load, "out": out})
        return len(self.inst) - 1

    def _dc(self, state):
        st = tuple(state[q] for q in self.in_names)
        if st not in self.leak:
            self.leak.append(st)
        return self.leak.index(st)

    def _plan(self):
        lib, g = self.lib, self.g
        for op in self.outputs:
            out = op.args[0]
            if "function" not in op.attrs:
                continue
            func = parse_bool(op.attrs["function"])
            ipw = op.find("internal_power")
            for tg in op.find("timing"):
                ttype = tg.attrs.get("timing_type", "combinational")
                if ttype != "combinational":
                    raise ToolError(f"{self.name}/{out}: timing_type {ttype} not supported")
                when_s = tg.attrs.get("when", "")
                for rel in tg.attrs.get("related_pin", "").split():
                    if rel not in self.in_names:
                        raise ToolError(f"{self.name}/{out}: related_pin {rel} is not an input")
                    self.arcs.append(self._arc(out, func, rel, tg, when_s, ipw))
            if not op.find("timing"):
                raise ToolError(f"{self.name}/{out}: function but no timing groups")
        if not self.arcs:
            raise ToolError(f"{self.name}: no timing arcs")
        # pin capacitance: the arcs of the pin, at the middle point of their cell_rise table
        self.caps = {}
        for p in self.inputs:
            q = p.args[0]
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if attr not in p.attrs:
                    raise ToolError(f"{self.name}/{q}: no {attr}")
            ks = []
            for a in (a for a in self.arcs if a["rel"] == q and a["side"] is not None):
                s, c, _ = a["tables"]["cell_rise"]
                ks.append(self._tran(q, a["side"], s[len(s) // 2], c[len(c) // 2], a["out"]))
            if not ks:  # an input with no arc: other inputs low, middle point of the first template
                t = next(iter(lib.templates.values()))
                s, c = libparse.floats(t.attrs["index_1"][0]), libparse.floats(t.attrs["index_2"][0])
                ks.append(self._tran(q, {x: 0 for x in self.in_names if x != q},
                                     s[len(s) // 2] * lib.t_ns, 0.0, self.outputs[0].args[0]))
            self.caps[q] = {"inst": ks, "lib": {a: num(p.attrs[a]) * lib.c_pf for a in
                                                ("capacitance", "rise_capacitance", "fall_capacitance")}}
        # leakage
        self.leaks = []
        states = [dict(zip(self.in_names, v)) for v in itertools.product([0, 1], repeat=len(self.in_names))]
        for lg in g.find("leakage_power"):
            if "value" not in lg.attrs:
                raise ToolError(f"{self.name}: leakage_power without value")
            w = lg.attrs.get("when")
            sts = [s for s in states if w is None or ev(parse_bool(w), s)]
            if not sts:
                raise ToolError(f"{self.name}: leakage when {w!r} matches no input state")
            rp = lg.attrs.get("related_pg_pin")
            if rp is not None and rp not in self.vpg:
                raise ToolError(f"{self.name}: leakage related_pg_pin {rp} is no pg_pin")
            self.leaks.append({"when": w, "pg": rp, "lib": num(lg.attrs["value"]) * lib.leak_uw,
                               "dc": [self._dc(s) for s in sts]})
        if not self.leaks:
            raise ToolError(f"{self.name}: no leakage_power groups")
        if "cell_leakage_power" not in g.attrs:
            raise ToolError(f"{self.name}: no cell_leakage_power")
        self.cell_leak = num(g.attrs["cell_leakage_power"]) * lib.leak_uw
        self.all_dc = [self._dc(s) for s in states]

    def _arc(self, out, func, rel, tg, when_s, ipw):
        others = [q for q in self.in_names if q != rel]
        wt = parse_bool(when_s) if when_s else None
        cands = []
        for v in itertools.product([0, 1], repeat=len(others)):
            side = dict(zip(others, v))
            if wt is not None and rel in names_in(wt):
                raise ToolError(f"{self.name}: when {when_s!r} names the related pin {rel}")
            if wt is not None and not ev(wt, side):
                continue
            lo, hi = ev(func, dict(side, **{rel: 0})), ev(func, dict(side, **{rel: 1}))
            if lo != hi:
                cands.append(side)
        tabs = {}
        for t in TABLES_T:
            grp = tg.one(t)
            if grp is None:
                raise ToolError(f"{self.name} {rel}->{out}: no {t} table")
            tabs[t] = table_of(self.lib, grp, False)
        norm = lambda s: re.sub(r"\s+", "", s or "")  # noqa: E731
        pw = [p for p in ipw if rel in p.attrs.get("related_pin", "").split()
              and norm(p.attrs.get("when")) == norm(when_s)]
        if not pw:
            raise ToolError(f"{self.name} {rel}->{out}: no internal_power group (when {when_s!r})")
        # one group without related_pg_pin: every supply's energy; else one group per supply, each named by
        # its related_pg_pin, its tables as "rise_power@VDDL" (several unnamed or a name twice: ambiguous)
        pgs = [p.attrs.get("related_pg_pin") for p in pw]
        ambiguous = None
        if len(pw) > 1 and (None in pgs or len(set(pgs)) != len(pgs)):
            ambiguous, pw = pgs, pw[:1]
            pgs = pgs[:1]
        for p, pg in zip(pw, pgs):
            if pg is not None and pg not in self.vpg:
                raise ToolError(f"{self.name} {rel}->{out}: internal_power related_pg_pin {pg} is no pg_pin")
            if pg is not None and self.out_pg.get(out) is None:
                raise ToolError(f"{self.name}/{out}: internal_power per related_pg_pin, but no related_power_pin")
            for t in TABLES_P:
                grp = p.one(t)
                if grp is None:
                    raise ToolError(f"{self.name} {rel}->{out}: no internal_power {t} table ({pg or 'all supplies'})")
                tabs[t if pg is None else f"{t}@{pg}"] = table_of(self.lib, grp, True)
        arc = {"out": out, "rel": rel, "when": when_s, "sense": tg.attrs.get("timing_sense"),
               "tables": tabs, "cands": cands, "side": cands[0] if cands else None, "points": {},
               "sense_inst": [], "pg_groups": [x for x in pgs if x is not None], "ambiguous": ambiguous}
        if not cands:
            return arc  # FAIL later: the arc cannot be sensitized
        for t, (s, c, _) in tabs.items():
            for i, j in picks(len(s), len(c)):
                arc["points"][(t, i, j)] = self._tran(rel, arc["side"], s[i], c[j], out)
        s, c, _ = tabs["cell_rise"]
        for side in cands[1:8]:  # the other sensitizing side states: sense only
            arc["sense_inst"].append(self._tran(rel, side, s[len(s) // 2], c[len(c) // 2], out))
        return arc

    # -- the deck
    def deck(self, models, corner):
        lib = self.lib
        ramp = lambda s, e: s * lib.derate / (lib.slew_th[e][1] - lib.slew_th[e][0])  # noqa: E731
        rmax = max(max(ramp(x["slew"], "rise"), ramp(x["slew"], "fall")) for x in self.inst)
        w = 4.0 + 2 * rmax  # ns per edge window
        self.T1, self.T2 = 0.3, 0.3 + w
        self.TEND = self.T2 + w
        L = [f"* arc_check.py: independent re-simulation of {self.subckt}",
             f".lib {models} {corner}", f".include {self.netlist}",
             f".temp {lib.temp:g}", ".option gmin=1e-18"]
        for n in self.grounds:
            L.append(f"VG_{n} g_{n.lower()} 0 0")

        def inst(tag, ins, load, out):
            nets = {}
            for n in self.supplies:
                L.append(f"V{tag}_{n} {tag}_{n.lower()} 0 {self.vpg[n]:g}")
                nets[n.upper()] = f"{tag}_{n.lower()}"
            for n in self.grounds:
                nets[n.upper()] = f"g_{n.lower()}"
            for q, src in ins.items():
                nets[q.upper()] = f"{tag}_i{q.lower()}"
                L.append(f"V{tag}_i{q} {tag}_i{q.lower()} 0 {src}")
            for o in self.vout:
                nets[o.upper()] = f"{tag}_o{o.lower()}"
            L.append(f"X{tag} " + " ".join(nets[p.upper()] for p in self.ports) + f" {self.subckt}")
            if load > 0:
                L.append(f"C{tag} {tag}_o{out.lower()} 0 {load:.9g}p")

        for k, x in enumerate(self.inst):
            p, v = x["pin"], self.vin[x["pin"]]
            tr, tf = ramp(x["slew"], "rise"), ramp(x["slew"], "fall")
            ins = {}
            for q in self.in_names:
                if q == p:
                    ins[q] = (f"PWL(0 0 {self.T1:.9g}n 0 {self.T1 + tr:.9g}n {v:g} "
                              f"{self.T2:.9g}n {v:g} {self.T2 + tf:.9g}n 0)")
                else:
                    ins[q] = f"{self.vin[q] if x['side'][q] else 0:g}"
            inst(f"t{k}", ins, x["load"], x["out"])
        for n, st in enumerate(self.leak):
            inst(f"l{n}", {q: f"{self.vin[q] if b else 0:g}" for q, b in zip(self.in_names, st)}, 0, None)
        C = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "op"]
        for n in range(len(self.leak)):
            vec = [f"i(vl{n}_{s.lower()})" for s in self.supplies] + [f"v(l{n}_o{o.lower()})" for o in self.vout]
            C.append(f"print {' '.join(vec)} > leak{n}.txt")
        C.append(f"tran 1p {self.TEND:.9g}n 0 1p")
        for k, x in enumerate(self.inst):
            vec = ([f"v(t{k}_i{x['pin'].lower()})", f"v(t{k}_o{x['out'].lower()})", f"i(vt{k}_i{x['pin'].lower()})"]
                   + [f"i(vt{k}_{s.lower()})" for s in self.supplies])
            C.append(f"wrdata tran{k}.dat {' '.join(vec)}")
        C += ["quit", ".endc", ".end"]
        return "\n".join(L + C) + "\n"


# ------------------------------------------------------------------------------------------------
# tie cells: no input pins, every output a constant function ("1" / "0"), no timing

def is_tie(g):
    pins = g.find("pin")
    outs = [p for p in pins if p.attrs.get("direction") in ("output", "inout")]
    if not outs or any(p.attrs.get("direction") == "input" for p in pins) or any(p.find("timing") for p in outs):
        return False
    return all(p.attrs.get("function") is not None and parse_bool(p.attrs["function"])[0] == "c" for p in outs)


class TieCell:
    """One DC operating point of the unloaded cell, every supply on its own source: each output's level
    against its function's rail (related_power_pin's voltage for 1, related_ground_pin's for 0) and the
    supplies' power against cell_leakage_power (and any leakage_power group)."""

    def __init__(self, lib, g, netlist):
        self.lib, self.g, self.name = lib, g, g.args[0]
        self.netlist = os.path.abspath(netlist)
        self.outputs = [p for p in g.find("pin") if p.attrs.get("direction") in ("output", "inout")]
        self.pg = [(p.args[0], p.attrs.get("voltage_name", p.args[0])) for p in g.find("pg_pin")]
        for n, v in self.pg:
            if v not in lib.vmap:
                raise ToolError(f"{self.name}: pg_pin {n}: no voltage_map for {v}")
        self.vpg = {n: lib.vmap[v] for n, v in self.pg}
        self.supplies = [n for n, v in self.pg if lib.vmap[v] != 0]
        self.grounds = [n for n, v in self.pg if lib.vmap[v] == 0]
        pg = {n for n, _ in self.pg}
        self.want = {}   # output: (function value, rail voltage)
        for p in self.outputs:
            one = bool(parse_bool(p.attrs["function"])[1])
            rel = p.attrs.get("related_power_pin" if one else "related_ground_pin")
            if rel is not None and rel not in pg:
                raise ToolError(f"{self.name}/{p.args[0]}: {'related_power_pin' if one else 'related_ground_pin'} "
                                f"{rel} is no pg_pin")
            rail = self.vpg[rel] if rel is not None else (lib.vdd if one else 0.0)
            self.want[p.args[0]] = (int(one), rail)
        sub, ports = subckt_ports(self.netlist, [self.name, short(self.name)])
        self.subckt, self.ports = sub, ports
        known = {n.upper(): n for n in list(self.want) + list(pg)}
        extra = [p for p in ports if p.upper() not in known]
        missing = [n for n in known.values() if n.upper() not in {p.upper() for p in ports}]
        if extra or missing:
            raise ToolError(f"{self.name}: subckt ports {ports} vs Liberty pins: "
                            f"not in Liberty {extra}, not in netlist {missing}")
        if "cell_leakage_power" not in g.attrs:
            raise ToolError(f"{self.name}: no cell_leakage_power")
        self.cell_leak = num(g.attrs["cell_leakage_power"]) * lib.leak_uw
        self.leaks = []
        for lg in g.find("leakage_power"):
            if "value" not in lg.attrs:
                raise ToolError(f"{self.name}: leakage_power without value")
            if lg.attrs.get("when", "").strip() not in ("", "1"):
                raise ToolError(f"{self.name}: leakage_power when {lg.attrs['when']!r} on a cell without inputs")
            rp = lg.attrs.get("related_pg_pin")
            if rp is not None and rp not in self.vpg:
                raise ToolError(f"{self.name}: leakage related_pg_pin {rp} is no pg_pin")
            self.leaks.append({"pg": rp, "lib": num(lg.attrs["value"]) * lib.leak_uw})

    def deck(self, models, corner):
        L = [f"* arc_check.py: independent DC operating point of the tie cell {self.subckt}, outputs unloaded",
             f".lib {models} {corner}", f".include {self.netlist}",
             f".temp {self.lib.temp:g}", ".option gmin=1e-18"]
        nets = {}
        for n in self.supplies:
            L.append(f"VS_{n} s_{n.lower()} 0 {self.vpg[n]:g}")
            nets[n.upper()] = f"s_{n.lower()}"
        for n in self.grounds:
            L.append(f"VG_{n} g_{n.lower()} 0 0")
            nets[n.upper()] = f"g_{n.lower()}"
        for o in self.want:
            nets[o.upper()] = f"o_{o.lower()}"
        L.append("XT " + " ".join(nets[p.upper()] for p in self.ports) + f" {self.subckt}")
        vec = [f"i(vs_{n.lower()})" for n in self.supplies] + [f"v(o_{o.lower()})" for o in self.want]
        C = [".control", "set numdgt=12", "op", f"print {' '.join(vec)} > tie.txt", "quit", ".endc", ".end"]
        return "\n".join(L + C) + "\n"
