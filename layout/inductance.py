import math

MU0 = 4e-7 * math.pi
UM = 1e-6

# LAYER STACK
# (bottom above the substrate surface, thickness) in um, from
# libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs
STACK = {
    "metal1": (1.04, 0.42),
    "metal2": (2.00, 0.49),
    "metal3": (3.03, 0.49),
    "metal4": (4.06, 0.49),
    "metal5": (5.09, 0.49),
    "topmetal1": (6.43, 2.0),
    "topmetal2": (11.23, 3.0),
}

# Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral
# Inductances", modified Wheeler formula, square spiral
K1 = 2.34
K2 = 2.75


def _check(*values):
    for value in values:
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"expected a positive finite value, got {value}")


def _layer(name):
    if name not in STACK:
        raise ValueError(f"unknown layer {name!r}")
    return STACK[name]


# STRAIGHT BARS

def partial_self(length, width, thickness):
    # Grover, "Inductance Calculations: Working Formulas and Tables", straight bar of
    # rectangular section by its geometric mean distance, 0.2235 (w + t)
    _check(length, width, thickness)
    ratio = (width + thickness) / length
    return MU0 / (2 * math.pi) * length * UM * (math.log(2 / ratio) + 0.5 + 0.2235 * ratio)


def partial_mutual(length, distance):
    # Grover, "Inductance Calculations: Working Formulas and Tables", and Rosa, "The
    # Self and Mutual Inductances of Linear Conductors": equal parallel filaments
    # side by side, the Neumann integral in closed form
    _check(length, distance)
    ratio = distance / length
    return MU0 / (2 * math.pi) * length * UM * (
        math.asinh(1 / ratio) - math.sqrt(1 + ratio * ratio) + ratio)


def parallel_mutual(first, second, distance):
    # Grover, "Inductance Calculations: Working Formulas and Tables": two parallel
    # filaments of any lengths and axial offset, spans given as (start, end) along
    # the common axis, both carrying current in the same sense
    _check(distance)
    if not all(math.isfinite(end) for end in (*first, *second)):
        raise ValueError(f"span not finite in {first} or {second}")
    (low_a, high_a), (low_b, high_b) = sorted(first), sorted(second)
    if high_a <= low_a or high_b <= low_b:
        raise ValueError(f"empty span in {first} or {second}")

    def term(z):
        return z * math.asinh(z / distance) - math.hypot(z, distance)

    value = term(high_a - low_b) - term(high_a - high_b) - term(low_a - low_b) + term(low_a - high_b)
    return MU0 / (4 * math.pi) * value * UM


def height_over(layer, plane):
    """Height of a bar's centre above the top of a plane below it, in um."""
    bottom, thickness = _layer(layer)
    plane_bottom, plane_thickness = _layer(plane)
    top = plane_bottom + plane_thickness
    if top >= bottom:
        raise ValueError(f"plane {plane} is not below {layer}")
    return bottom + thickness / 2 - top


def over_plane(length, width, layer, plane):
    # The return current is the bar's image in the plane's top surface, so the loop
    # is the bar less its mutual with a filament at twice the centre height.
    height = height_over(layer, plane)
    return partial_self(length, width, _layer(layer)[1]) - partial_mutual(length, 2 * height)


def pair(length, width, spacing, layer):
    _check(spacing)
    thickness = _layer(layer)[1]
    return 2 * (partial_self(length, width, thickness) - partial_mutual(length, width + spacing))


# SPIRALS

def wheeler(turns, outer, inner):
    _check(turns, outer, inner)
    if inner >= outer:
        raise ValueError(f"inner side {inner} is not smaller than outer side {outer}")
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return K1 * MU0 * turns ** 2 * average * UM / (1 + K2 * fill)


def spiral_outer(inductance, turns, width, spacing):
    # With a = n w + (n - 1) s the fill ratio is a / davg, so the modified Wheeler
    # formula is a quadratic in davg and outer = davg + a.
    _check(inductance, turns, width, spacing)
    band = turns * width + (turns - 1) * spacing
    scale = inductance / (K1 * MU0 * turns ** 2 * UM)
    average = (scale + math.sqrt(scale * scale + 4 * scale * K2 * band)) / 2
    if average <= band:
        raise ValueError(
            f"{inductance * 1e12:.1f} pH does not fit {turns} turns of {width} um "
            f"at {spacing} um spacing")
    return average + band
