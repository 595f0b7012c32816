import multiprocessing
import os
import resource
from concurrent.futures import ProcessPoolExecutor

# STACK, in um and S/m
OXIDE_TOP = 16.0
SUBSTRATE = 30.0
OXIDE_PERMITTIVITY = 4.1
SILICON_PERMITTIVITY = 11.9
SILICON_CONDUCTIVITY = 5.0      # 20 ohm cm

UM = 1e-6


def threads(count, folder):
    """Solver threads and the EMerge folder, read by each case on import in its own process."""
    for variable in ("MKL_NUM_THREADS", "NUMBA_NUM_THREADS"):
        os.environ[variable] = str(count)
    os.environ["OMP_NUM_THREADS"] = os.environ["OPENBLAS_NUM_THREADS"] = "1"
    os.environ["EMERGE_BASE_PATH"] = str(folder)


def simulation(em, name):
    model = em.Simulation(name)

    # EMerge scales any |S| above 1 down to 1 by default, which would hide a solve
    # that makes energy, so S is kept as solved.
    model.settings.mw_cap_sp_single = False
    model.settings.mw_cap_sp_col = False
    model.settings.size_check = False
    return model


def stack(em, place, left, front, right, back, air_top):
    """Silicon, the oxide and the air above it over the box, in the drawing's um."""
    silicon = em.Material(er=SILICON_PERMITTIVITY, cond=SILICON_CONDUCTIVITY, name="silicon")
    oxide = em.Material(er=OXIDE_PERMITTIVITY, name="oxide")
    width, depth = (right - left) * UM, (back - front) * UM
    substrate = em.geo.Box(width, depth, SUBSTRATE * UM, place(left, front, -SUBSTRATE), name="substrate")
    substrate.set_material(silicon)
    dielectric = em.geo.Box(width, depth, OXIDE_TOP * UM, place(left, front, 0.0), name="oxide")
    dielectric.set_material(oxide)
    air = em.geo.Box(width, depth, (air_top - OXIDE_TOP) * UM, place(left, front, OXIDE_TOP), name="air")
    return substrate, dielectric, air


def check_size(tetrahedra, mesh, most):
    if tetrahedra > most:
        raise RuntimeError(f"{tetrahedra} tetrahedra at {mesh} um is more than {most}, "
                           "which would take too much memory")


def solve_apart(function, *case):
    """Solves one case in a process of its own, so that the memory EMerge and the solver
    hold is given back between cases, and a crash in gmsh or the solver fails that case."""
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(1, mp_context=context, max_tasks_per_child=1) as pool:
        return pool.submit(function, *case).result()


def peak_memory():
    """Peak resident memory of this process or any of its cases, in GB."""
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    return max(own, children) * 1024 / 1e9
