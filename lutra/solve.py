"""CP-SAT runs"""

from ortools.sat.python import cp_model


class SolverError(Exception):
    """A solver run that did not end OPTIMAL."""


def solve(model, what, seed=1, limit=20.0):
    """Solve with one worker, a fixed seed and a deterministic-time limit; anything but OPTIMAL stops."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
    status = solver.Solve(model)
    if status != cp_model.OPTIMAL:
        raise SolverError(f"{what}: solver status {solver.StatusName(status)}")
    return solver
