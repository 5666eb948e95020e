import math

import numpy as np

PERIOD = 20e-9
MIN_CYCLES = 20
GAIN_RANGE = (0.25, 4.0)
GRID = 121
STEP_TOLERANCE = 0.2  # the first error may miss the nominal step by this fraction
LOOP_KEYS = ("icp", "kvco", "n", "r1", "c1", "c2", "delays")
# A firing's charge may land after the next reference edge (the booster's last firing lands
# up to 21 ns after its own edge on the extracted core); it then moves only the edges after
# that one. A charge two periods late would mean a converter that holds a sample too long.
MAX_DELAY_PERIODS = 2


def _loop(loop):
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise ValueError(f"the linear loop lacks {missing}")
    values = {key: float(loop[key]) for key in LOOP_KEYS if key != "delays"}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError(f"linear loop values must be positive and finite: {values}")
    delays = np.asarray(loop["delays"], float)
    period = float(loop.get("period", PERIOD))
    if (delays.ndim != 1 or delays.size == 0 or np.any(~np.isfinite(delays)) or np.any(delays < 0)
            or np.any(delays >= MAX_DELAY_PERIODS * period)):
        raise ValueError(f"charge delays must lie inside {MAX_DELAY_PERIODS} reference periods: {loop['delays']}")
    return values, delays, period


def response_matrix(loop, times):
    """Edge shift at each reference edge per coulomb of each earlier cycle's charge, in s per C at unit loop gain.

    A cycle's charge lands in equal parts at each of the loop's delays after its reference edge;
    a part whose delay passes the next edge counts from the first edge after it lands.
    The filter is R1 in series with C1, beside C2, and the ring moves fb by -Kvco/f times the
    integral of vctrl.
    """
    values, delays, period = _loop(loop)
    r1, c1, c2 = values["r1"], values["c1"], values["c2"]
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    spike = r1 * c1**2 / total**2

    # Integral of the filter's voltage after a unit charge
    def integral(t):
        t = np.maximum(t, 0.0)
        return t / total - spike * np.expm1(-t / tau)

    times = np.asarray(times, float)
    lag = times[:, None] - times[None, :]
    shift = np.mean(integral(lag[..., None] - delays), axis=-1)
    return values["kvco"] * period / values["n"] * shift


def unit_response(loop, times, gain=1.0):
    """Phase error at each reference edge for an error of 1 at the first, with the loop gain scaled by gain."""
    return _solve(np.tril(float(loop["icp"]) * response_matrix(loop, times), -1), gain)


def _solve(earlier, gain):
    # Each error is 1 less the shift from the charge of every earlier cycle
    return np.linalg.solve(np.eye(len(earlier)) + gain * earlier, np.ones(len(earlier)))


def step_response(loop, times, first_error, settled=0.0, gain=1.0):
    """Phase error (fb - ref, s) at each reference edge after a step, settling to the settled error."""
    return settled + (first_error - settled) * unit_response(loop, times, gain)


def check_run(times, errors, step):
    """Reference edge times from the first edge and the phase errors of a step run, checked."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ValueError(f"reference edges {times.shape} and phase errors {errors.shape} do not pair")
    if times.size < MIN_CYCLES:
        raise ValueError(f"the run holds {times.size} reference cycles, fewer than {MIN_CYCLES}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("the run holds a value that is not a number")
    spacing = np.diff(times)
    if np.any(np.abs(spacing - PERIOD) > 0.01 * PERIOD):
        k = int(np.argmax(np.abs(spacing - PERIOD)))
        raise ValueError(f"reference edges {k} and {k + 1} are {spacing[k] * 1e9:.3f} ns apart, not one period")
    if not step > 0:
        raise ValueError(f"the step must be a late reference, positive, not {step}")
    if abs(-errors[0] / step - 1) > STEP_TOLERANCE:
        raise ValueError(f"the run starts at {errors[0] * 1e12:.1f} ps, not near -{step * 1e12:.0f} ps")
    return times - times[0], errors


def _settled_and_residual(errors, first, response):
    # Least squares for the settled error s in errors = s + (first - s) response
    basis = 1.0 - response
    target = errors - first * response
    norm = basis @ basis
    settled = (basis @ target) / norm if norm > 0 else 0.0
    residual = target - settled * basis
    return settled, float(residual @ residual)


def fit_gain(loop, times, errors, step):
    """Loop gain scale, settled error and rms residual that fit a step run best by least squares.

    Every reference cycle of the run counts. The first error is the run's own, and the settled
    error is fitted beside the gain, because a charge offset moves the lock point without
    changing the loop's dynamics.
    """
    times, errors = check_run(times, errors, step)
    first = errors[0]
    earlier = np.tril(float(loop["icp"]) * response_matrix(loop, times), -1)

    def cost(gain):
        return _settled_and_residual(errors, first, _solve(earlier, gain))

    # Coarse grid on log gain, then golden section about the best point
    grid = np.geomspace(*GAIN_RANGE, GRID)
    costs = np.array([cost(gain)[1] for gain in grid])
    best = int(np.argmin(costs))
    if best in (0, GRID - 1):
        raise ValueError(f"no loop gain between {GAIN_RANGE[0]} and {GAIN_RANGE[1]} fits the run "
                         f"(best at the end, {grid[best]:.3g})")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    cost_a, cost_b = cost(math.exp(a))[1], cost(math.exp(b))[1]
    while high - low > 1e-6:
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = cost(math.exp(a))[1]
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = cost(math.exp(b))[1]
    gain = math.exp((low + high) / 2)
    settled, residual = cost(gain)
    return {"gain": gain, "settled_s": settled, "residual_s": math.sqrt(residual / len(times)), "cycles": len(times)}


def gain_differences(transistor, model):
    """Differences in percent: the model's fitted gain against the transistors', and each against the linear loop's 1."""
    for name, gain in (("transistor", transistor), ("model", model)):
        if not (math.isfinite(gain) and gain > 0):
            raise ValueError(f"the {name} gain must be positive, not {gain}")
    return {"model_vs_transistor": abs(model / transistor - 1) * 100,
            "transistor_vs_linear": abs(transistor - 1) * 100,
            "model_vs_linear": abs(model - 1) * 100}
