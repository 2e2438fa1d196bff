#!/usr/bin/env python3
"""Thin CP-SAT driver: reads a minirail model (JSON) and writes the solution (JSON).

usage: cpsat_driver.py MODEL.json SOLUTION.json
Objectives are lexicographic: each is minimised, then fixed at its optimum for the next.
One worker, a fixed seed, and limits by count, never by seconds: conflicts per solve, and one
deterministic-time budget for the whole model (all its objectives together). A solve stopped by a
limit says which one ("limit": "conflicts" or "deterministic time").
"""
import json
import sys

from ortools.sat.python import cp_model


def lit(x, v):
    return v[x] if x >= 0 else v[-x - 1].Not()


def main(model_path, out_path):
    with open(model_path) as f:
        spec = json.load(f)
    m = cp_model.CpModel()
    v = [m.NewIntVar(lb, ub, name) for name, lb, ub in spec["vars"]]
    for rule, terms, lb, ub, only_if in spec["linear"]:
        c = m.AddLinearConstraint(sum(k * v[i] for i, k in terms), lb, ub)
        if only_if:
            c.OnlyEnforceIf([lit(x, v) for x in only_if])
    for rule, lits in spec["clauses"]:
        m.AddBoolOr([lit(x, v) for x in lits])
    statuses, optima = [], []
    solver = cp_model.CpSolver()
    p = solver.parameters
    p.num_workers = 1
    p.random_seed = spec["seed"]
    p.max_number_of_conflicts = spec["max_conflicts"]
    budget = spec["max_deterministic_time"]
    objectives = spec["objectives"] or [[]]
    values, limit = None, None
    conflicts = 0  # the most any one solve needed: a limit above it proves every stage
    used = 0.0     # deterministic time of all solves so far
    for terms in objectives:
        expr = sum(k * v[i] for i, k in terms)
        if terms:
            m.Minimize(expr)
        p.max_deterministic_time = max(budget - used, 1e-6)
        status = solver.Solve(m)
        statuses.append(solver.StatusName(status))
        conflicts = max(conflicts, solver.num_conflicts)
        used += solver.deterministic_time
        if status not in (cp_model.OPTIMAL, cp_model.INFEASIBLE):
            limit = "conflicts" if solver.num_conflicts >= spec["max_conflicts"] else "deterministic time"
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            break
        values = [solver.Value(x) for x in v]
        best = int(round(solver.ObjectiveValue())) if terms else 0
        optima.append(best)
        if terms:
            m.Add(expr == best)  # keep this optimum while the next objective is minimised
            m.ClearHints()
            for x, val in zip(v, values):
                m.AddHint(x, val)
    with open(out_path, "w") as f:
        json.dump({"status": statuses, "objectives": optima, "values": values,
                   "conflicts": conflicts, "deterministic_time": used, "limit": limit}, f)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
