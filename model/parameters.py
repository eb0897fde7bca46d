# ==============================================================================
# parameters.py    model parameters from the block simulations
# ==============================================================================
"""The corner's model parameters, from the netlist and the block simulations.

C1 and C2 are counted from the capacitor units and the wiring in parallel
with them in the netlist that the corner simulates, and the summing node's
capacitance Cs is its other wiring. A unit's value at the corner comes from
the transfer deck, which ramps one unit. The same deck gives, for each cycle
of a frame, the output vo and summing-node voltage vs at the end of phase 1
(the island alone, the OTA settled) and at the end of phase 2. The OTA's DC
transfer curve e(vo) is the polynomial through the phase-1 points. The input
and DAC gains, the input-referred offset and the leak l(vo), the summing
nodes' level beyond e(vo) when C1's top plate opens, are then the
least-squares solution of the island's charge balance over the cycles:

    q(k) - q(k-1) + C1 (e(vo2(k)) + l(vo2(k))) = -C1 (gin vin(k) + vos - gdac vd(k))

with q = -C2 vo1 + (C2 + Cs) e(vo1) at the end of each phase 1 and l a
polynomial without a constant term, which vos holds. The comparator's offset
comes from its own deck.
"""

import re

import numpy

POLY_ORDER = 5
LEAK_ORDER = 3
CYCLES = 41
HELD_CYCLES_MIN = 5
UNIT_W_UM = 8.0
UNIT_L_UM = 8.0
NAMES = ("c1", "c2", "cs", "cc", "span", "gain_in", "gain_dac", "offset_in", "offset_cmp") + tuple(
    f"curve{k}" for k in range(POLY_ORDER + 1)) + tuple(f"leak{k}" for k in range(1, LEAK_ORDER + 1))


class ParameterError(Exception):
    pass


# ------------------------------------------------------------------------------
# Capacitances from the netlist
# ------------------------------------------------------------------------------

def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise ParameterError(f"no subcircuit {name} in the netlist")


def value_si(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        raise ParameterError(f"unreadable value {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def capacitances(text, unit_farad, cell="integrator"):
    """C1, C2, Cs and Cc of the P side: units of cap_cmim between c1pt and
    c1pb and between sump and outp, each with the capacitors in parallel with
    it; Cc, the coupling of the bottom plates to sump (its own side's less the
    other's); and Cs, the other capacitors on sump but those to c1pt, which
    phase 2 shorts. Every unit must be of the size whose value unit_farad
    gives."""
    pair_c1, pair_c2 = {"c1pt", "c1pb"}, {"sump", "outp"}
    units = {"c1": 0, "c2": 0}
    wiring = {"c1": 0.0, "c2": 0.0, "cs": 0.0, "cc": 0.0}
    for line in subcircuit(text, cell):
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and "cap_cmim" in [w.lower() for w in words]:
            index = [w.lower() for w in words].index("cap_cmim")
            nodes = {w.lower() for w in words[1:index]}
            if nodes not in (pair_c1, pair_c2):
                continue
            sizes = dict(w.lower().split("=", 1) for w in words[index + 1:] if "=" in w)
            if abs(value_si(sizes.get("w", "0")) - UNIT_W_UM * 1e-6) > 1e-9 or \
               abs(value_si(sizes.get("l", "0")) - UNIT_L_UM * 1e-6) > 1e-9:
                raise ParameterError(f"{words[0]} is not a {UNIT_W_UM:g} by {UNIT_L_UM:g} um unit")
            units["c1" if nodes == pair_c1 else "c2"] += 1
        elif name.startswith("c") and len(words) >= 4:
            nodes = {words[1].lower(), words[2].lower()}
            farad = value_si(words[3])
            if nodes == pair_c1:
                wiring["c1"] += farad
            elif nodes == pair_c2:
                wiring["c2"] += farad
            elif nodes == {"c1pb", "sump"}:
                wiring["cc"] += farad
            elif nodes == {"c1nb", "sump"}:
                wiring["cc"] -= farad
            elif "sump" in nodes and "c1pt" not in nodes:
                wiring["cs"] += farad
    if not units["c1"] or not units["c2"]:
        raise ParameterError(f"no C1 or C2 units in {cell}: {units}")
    return {"c1": units["c1"] * unit_farad + wiring["c1"],
            "c2": units["c2"] * unit_farad + wiring["c2"],
            "cs": wiring["cs"], "cc": wiring["cc"]}


# ------------------------------------------------------------------------------
# Transfer fit
# ------------------------------------------------------------------------------

def cycle_values(values, cycles=CYCLES):
    """Arrays of the transfer deck's printed values: vo1, vs1 for cycles 1 to
    cycles + 1, and vo2, vs2, vin, d for cycles 1 to cycles."""
    def series(name, count):
        try:
            return numpy.array([float(values[f"{name}_{k}"]) for k in range(1, count + 1)])
        except KeyError as missing:
            raise ParameterError(f"the transfer deck printed no {missing.args[0]}") from None
    out = {name: series(name, cycles + 1) for name in ("vo1", "vs1")}
    out.update({name: series(name, cycles) for name in ("vo2", "vs2", "vin", "d")})
    if not numpy.all(numpy.isin(out["d"], (-1.0, 0.0, 1.0))):
        raise ParameterError("a decision other than -1, 0 or 1")
    return out


def curve_fit(vo, vs, order=POLY_ORDER):
    """Coefficients e0 to e_order of e(vo), lowest first."""
    vo, vs = numpy.asarray(vo, dtype=float), numpy.asarray(vs, dtype=float)
    if vo.size <= order + 2:
        raise ParameterError(f"{vo.size} points for a curve of order {order}")
    if numpy.ptp(vo) < 0.5:
        raise ParameterError("the output covered less than 0.5 V")
    coefficients = numpy.polynomial.polynomial.polyfit(vo, vs, order)
    if coefficients[1] > -1e-7:
        raise ParameterError("the summing node does not fall as the output rises (gain above 140 dB)")
    return coefficients


def curve_value(coefficients, vo):
    return numpy.polynomial.polynomial.polyval(vo, coefficients)


def transfer_fit(cycles, caps, span, coefficients):
    """gain_in, gain_dac, offset_in and leak1 to leak3 from the charge
    balance of each cycle, and the rms residue of the fit in volts at the
    output."""
    c1, c2, cs, cc = caps["c1"], caps["c2"], caps["cs"], caps["cc"]
    island = (-c2 * cycles["vo1"] + (c2 + cs + cc) * curve_value(coefficients, cycles["vo1"])
              - cc * numpy.append(cycles["vin"], cycles["vin"][-1]))
    left = numpy.diff(island) + c1 * curve_value(coefficients, cycles["vo2"])
    vd = cycles["d"] * span
    # -C1 (gin vin + vos - gdac vd + l(vo2)) = left, where the last phase 1
    # samples the last input again
    columns = [-c1 * cycles["vin"], -c1 * numpy.ones_like(vd), c1 * vd]
    columns += [-c1 * cycles["vo2"] ** k for k in range(1, LEAK_ORDER + 1)]
    matrix = numpy.column_stack(columns)
    solution, *_ = numpy.linalg.lstsq(matrix, left, rcond=None)
    residue = (left - matrix @ solution) / c2
    gain_in, offset_in, gain_dac = (float(x) for x in solution[:3])
    if not (0.9 < gain_in < 1.1 and 0.9 < gain_dac < 1.1):
        raise ParameterError(f"gains {gain_in:.4f} and {gain_dac:.4f} are not near 1")
    fit = {"gain_in": gain_in, "gain_dac": gain_dac, "offset_in": offset_in,
           "fit_rms_v": float(numpy.sqrt(numpy.mean(residue ** 2)))}
    fit.update({f"leak{k}": float(x) for k, x in enumerate(solution[3:], 1)})
    return fit


# ------------------------------------------------------------------------------
# Held cycles
# ------------------------------------------------------------------------------

def held_drift(cycles, least=HELD_CYCLES_MIN):
    """(level, drift) of each run of at least least held cycles, in order: the
    mean output at the end of their phases 2 and its least-squares slope in
    volts a cycle. A held cycle samples zero and transfers without DAC."""
    vo2 = numpy.asarray(cycles["vo2"], dtype=float)
    held = (numpy.abs(numpy.asarray(cycles["vin"], dtype=float)) < 1e-9) & (numpy.asarray(cycles["d"]) == 0)
    runs, start = [], None
    for k, flag in enumerate(list(held) + [False]):
        if flag and start is None:
            start = k
        elif not flag and start is not None:
            if k - start >= least:
                levels = vo2[start:k]
                runs.append((float(numpy.mean(levels)),
                             float(numpy.polyfit(numpy.arange(k - start), levels, 1)[0])))
            start = None
    if not runs:
        raise ParameterError(f"no run of {least} or more held cycles")
    return runs


def drift_error(measured, modelled):
    """The largest distance between two lists of held-cycle drifts, run by
    run, in volts a cycle."""
    if len(measured) != len(modelled):
        raise ParameterError(f"{len(measured)} held runs against {len(modelled)}")
    return max(abs(a - b) for (_, a), (_, b) in zip(measured, modelled))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write(path, params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in NAMES:
            handle.write(f"{name} {params[name]:.12g}\n")


def read(path):
    """A parameter file, whose lines starting with # are comments."""
    params = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            words = line.split()
            if len(words) != 2:
                raise ParameterError(f"unreadable line in {path}: {line.strip()}")
            try:
                params[words[0]] = float(words[1])
            except ValueError:
                raise ParameterError(f"unreadable value in {path}: {line.strip()}") from None
    if set(params) != set(NAMES):
        raise ParameterError(f"{path} does not hold exactly the model's parameters")
    return params
