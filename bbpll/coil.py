import math

from scipy.optimize import brentq

MU0 = 4e-7 * math.pi

# TopMetal2 of SG13G2: thickness, typical sheet resistance, minimum width and space
# (libs.tech/parasitics/itf/sg13g2_typ.itf), TC1 of the sheet resistance
# (SG13G2 Process Specification, Sec. 2.13), capacitance to substrate
# (libs.tech/magic/ihp-sg13g2-extract.tech, aF/um^2 and aF/um)
THICKNESS = 3.0e-6
SHEET = 0.011
RESISTIVITY = SHEET * THICKNESS
TC1 = 3.8e-3
MIN_WIDTH = 2.0e-6
MIN_SPACE = 2.0e-6
AREA_CAP = 3.233e-6
FRINGE_CAP = 31.175e-12
NOMINAL_TEMP = 27.0


class CoilError(ValueError):
    pass


def resistivity(temp):
    scale = 1 + TC1 * (temp - NOMINAL_TEMP)
    if scale <= 0:
        raise CoilError("temperature %g C is outside the linear TC" % temp)
    return RESISTIVITY * scale


def skin_depth(rho, frequency):
    if rho <= 0 or frequency <= 0:
        raise CoilError("skin depth needs a positive resistivity and frequency")
    return math.sqrt(rho / (math.pi * MU0 * frequency))


def effective_area(width, thickness, depth):
    """Conducting cross-section of one strip with the skin effect on all four faces.

    Effective thickness and width follow the exponential decay from each face, and the
    corners are counted once.
    """
    if width <= 0 or thickness <= 0 or depth <= 0:
        raise CoilError("strip dimensions and skin depth must be positive")
    t_eff = 2 * depth * (1 - math.exp(-thickness / 2 / depth))
    w_eff = 2 * depth * (1 - math.exp(-width / 2 / depth))
    return t_eff * width + thickness * w_eff - t_eff * w_eff


def ac_resistance(length, width, frequency, stripes=1, temp=NOMINAL_TEMP, thickness=THICKNESS):
    """Series resistance of a conductor of metal width width split into equal stripes.

    The gaps are outside width, so every stripe is width / stripes wide.
    """
    if stripes < 1 or int(stripes) != stripes:
        raise CoilError("stripes must be a whole number from 1")
    if length <= 0:
        raise CoilError("length must be positive")
    rho = resistivity(temp)
    depth = skin_depth(rho, frequency)
    area = stripes * effective_area(width / stripes, thickness, depth)
    return rho * length / area


def dc_resistance(length, width, temp=NOMINAL_TEMP, thickness=THICKNESS):
    return resistivity(temp) * length / (width * thickness)


def dc_share(length, width, frequency, temp=NOMINAL_TEMP, thickness=THICKNESS):
    """DC part of a plain conductor's resistance at frequency, the rest being the skin effect's."""
    return dc_resistance(length, width, temp, thickness) / ac_resistance(length, width, frequency, temp=temp,
                                                                         thickness=thickness)


def split_resistance(resistance, share, temp):
    """Resistance at temp of a conductor with resistance at 27 C, of which share is the DC part.

    The DC part follows the resistivity and the skin part its square root, as for a skin
    thin against the metal.
    """
    if not 0 <= share <= 1:
        raise CoilError("DC share %g is outside 0 to 1" % share)
    scale = resistivity(temp) / RESISTIVITY
    return resistance * (share * scale + (1 - share) * math.sqrt(scale))


def high_frequency_ratio(width, stripes, thickness=THICKNESS):
    """Striped against plain resistance in the limit of a thin skin, (W + T) / (W + nT)."""
    return (width + thickness) / (width + stripes * thickness)


def loop_inductance(radius, width, thickness=THICKNESS):
    """One circular turn, with the strip's geometric mean radius 0.2235 (W + T)."""
    gmr = 0.2235 * (width + thickness)
    if radius <= gmr:
        raise CoilError("loop radius within the strip")
    return MU0 * radius * (math.log(8 * radius / gmr) - 2)


def loop_radius(inductance, width, thickness=THICKNESS):
    gmr = 0.2235 * (width + thickness)
    return brentq(lambda r: loop_inductance(r, width, thickness) - inductance, 2 * gmr, 1.0)


def outline(inductance, resistance, frequency):
    """Width and radius of the one-turn TopMetal2 loop that has this inductance and this
    series resistance at frequency and 27 C, plain conductor."""
    def excess(width):
        radius = loop_radius(inductance, width)
        return ac_resistance(2 * math.pi * radius, width, frequency) - resistance
    low, high = 0.2e-6, 100e-6
    if excess(low) * excess(high) > 0:
        raise CoilError("no TopMetal2 loop has %g H and %g ohm" % (inductance, resistance))
    width = brentq(excess, low, high)
    return width, loop_radius(inductance, width)


def striped(inductance, resistance, frequency, stripes, gap=MIN_SPACE):
    """The plain loop and its striped copy of the same metal width and inductance.

    The gaps widen the trace, which lowers the inductance, so the striped loop's radius is
    grown until the inductance is met again.
    """
    width, radius = outline(inductance, resistance, frequency)
    if width / stripes < MIN_WIDTH:
        raise CoilError("stripes of %.2f um are below TopMetal2's minimum width" % (width / stripes * 1e6))
    if gap < MIN_SPACE:
        raise CoilError("gap of %.2f um is below TopMetal2's minimum space" % (gap * 1e6))
    trace = width + (stripes - 1) * gap
    radius_striped = loop_radius(inductance, trace)
    return {
        "width": width,
        "radius": radius,
        "length": 2 * math.pi * radius,
        "trace": trace,
        "radius_striped": radius_striped,
        "length_striped": 2 * math.pi * radius_striped,
    }


def substrate_cap(length, trace):
    """Capacitance of a trace to substrate, area and fringe, the gaps counted as plate.

    A gap of the minimum space is narrow against TopMetal2's height over the substrate,
    so the inner edges of the stripes add no fringe of their own.
    """
    return AREA_CAP * length * trace + FRINGE_CAP * 2 * length
