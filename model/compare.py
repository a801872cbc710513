"""Model against a recorded phase step"""

import dataclasses

import numpy as np

from . import linear
from .loop import LoopModel


def loop_figures(params, trim_code=None, band=None, other_end=False, gain_scale=1.0):
    """Crossover, zero, bandwidth and peaking of the linear loop at the lock point."""
    band = params.band if band is None else band
    vctrl = params.lock_vctrl(band=band, other_end=other_end)
    kvco = params.local_gain(vctrl, band=band, other_end=other_end) * gain_scale
    up, down = params.icp(trim_code)
    loop = (kvco, (up + down) / 2, params.r_ohm, params.c1_f, params.c2_f, params.divide)
    bandwidth, peaking = linear.bandwidth_and_peaking(*loop)
    f = np.logspace(3, 8, 5001)
    magnitude = np.abs(linear.open_loop_gain(f, *loop))
    k = int(np.nonzero(magnitude < 1)[0][0])
    crossover = float(np.exp(np.interp(0.0, np.log(magnitude[k - 1:k + 1][::-1]),
                                       np.log(f[k - 1:k + 1][::-1]))))
    zero = 1 / (2 * np.pi * params.r_ohm * params.c1_f)
    return {"crossover_hz": crossover, "zero_hz": zero, "bandwidth_hz": bandwidth,
            "peaking_db": peaking, "kvco_hz_per_v": kvco, "icp_a": (up + down) / 2}


def _field(record, name):
    if name not in record:
        raise ValueError("record has no %r" % name)
    value = np.asarray(record[name], dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise ValueError("record field %r is empty or not finite" % name)
    return value


def replay(record, params):
    """Phase errors (fb minus ref, seconds) of the model run from the record's start."""
    ref = _field(record, "ref_times")
    errors = _field(record, "phase_errors")
    k = [int(x) for x in _field(record, "k")] if len(record.get("k", [])) else []
    if len(ref) != len(errors) or len(ref) < 2 or np.any(np.diff(ref) <= 0):
        raise ValueError("ref_times must rise and match phase_errors in length")
    vctrl = float(_field(record, "vctrl"))
    vc1 = float(_field(record, "vc1")) if "vc1" in record else vctrl

    # Start from the first edge of the record
    fb = ref[0] + errors[0]
    model = LoopModel(params, band=record.get("band"), trim_code=record.get("trim_code"),
                      vctrl=vctrl, vc1=vc1, time=min(ref[0], fb))
    period = 1 / params.fref
    model.ref_start = ref[0]
    model.reference_phase = lambda n: (ref[n] if n < len(ref) else ref[-1] + (n - len(ref) + 1) * period) \
        - (ref[0] + n * period)
    model.use_logic(ssc_enable=False)
    model.k_sequence = iter(k)
    if ref[0] <= fb:
        model._ref()
    model.start_at(fb)

    # Run one PFD cycle a record entry
    while len(model.cycles) < len(ref) and model.time < ref[-1] + 2 * period:
        model.next_event()
    got = model.phase_errors()
    if len(got) < len(ref):
        raise RuntimeError("model gave %d cycles for %d recorded" % (len(got), len(ref)))
    return got[:len(ref)]


def compare(record, params):
    """Largest difference of phase error as a share of the step, in percent.

    The record holds ref_times, phase_errors (fb minus ref), vctrl and vc1 at
    the first edge, the per-cycle k, band and trim_code, and may give the
    step; otherwise the step is the first error less the mean of the last five.
    """
    errors = _field(record, "phase_errors")
    step = float(record["step"]) if "step" in record else errors[0] - np.mean(errors[-5:])
    if not np.isfinite(step) or abs(step) < 1e-12:
        raise ValueError("record holds no phase step")
    model_errors = replay(record, params)
    figures = loop_figures(params, record.get("trim_code"), record.get("band"))
    difference = np.abs(model_errors - errors) / abs(step)
    worst = int(np.argmax(difference))
    return {"error_pct": float(100 * difference[worst]), "worst_cycle": worst,
            "crossover_hz": figures["crossover_hz"], "zero_hz": figures["zero_hz"],
            "model_errors": model_errors}


def step_record(params, step=5e-9, cycles=100, icp_scale=1.0, k=None):
    """Record of the model's own response to a reference phase step."""
    if icp_scale != 1.0:
        params = dataclasses.replace(params, icp_up=params.icp_up * icp_scale,
                                     icp_down=params.icp_down * icp_scale)
    model = LoopModel(params)
    if k is not None:
        model.use_logic(ssc_enable=False)
        model.k_sequence = iter(k)
    model.reference_phase = lambda n: -step if n > 0 else 0.0
    start = None
    refs = 0
    while len(model.cycles) < cycles + 1:
        event = model.next_event()
        if event.kind == "ref":
            refs += 1
            if refs == 2:
                start = (model.vctrl, model.vc1)
    ref = np.array([c[0] for c in model.cycles[1:]])
    fb = np.array([c[1] for c in model.cycles[1:]])
    return {"ref_times": ref, "phase_errors": fb - ref, "vctrl": start[0], "vc1": start[1],
            "k": list(k or [])[1:], "band": params.band, "trim_code": params.trim_code, "step": step}
