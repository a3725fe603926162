"""Model bench at one corner: the blocks measured, the logic run around the model from reset, the loop's figures and its random jitter."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mallard import blocks, cosim, isf, jitter, logic, model, noise, spice, vco
from mallard.decks import REFERENCE_HZ, RATIOS
from mallard.loop import BLOCKS_BAND, JOBS, Setup

COLD_CASES = {ratio: f"cold_start_n{ratio}" for ratio in sorted(RATIOS)}
TUNING_RATIO = 15


def corner_figures(setup, survey, figures):
    """The figures file of the logic bench, written from this corner's own runs.

    Every band is the ÷15 band's tuning curve scaled to the band's frequency at vd = 0, as in the
    logic bench, and the regulator's gain and V0 are the straight line through that sweep."""
    lock = survey.locks[TUNING_RATIO * REFERENCE_HZ]
    frequencies, swings, _, _ = (np.array(column) for column in zip(*survey.sweeps[lock.band]))
    gain, v0 = np.polyfit(lock.controls, swings, 1)
    source = f"measured at {setup.corner} by this run"
    return {
        "corner": setup.corner,
        "reference": {"frequency_mhz": REFERENCE_HZ / 1e6, "source": "the reference clock"},
        "ring": {
            "centre_ghz": [survey.middle[band][0] / 1e9 for band in range(8)],
            "tuning": {"band": lock.band, "vd": list(lock.controls), "swing_mv": list(swings * 1e3),
                       "ghz": list(frequencies / 1e9)},
            "source": source + " (vco fit: every band at vd = 0, the ÷15 band over the control)",
        },
        "regulator": {"gain": float(gain), "v0": float(v0), "pole_mhz": figures.regulator_pole / 1e6,
                      "source": source + " (gain and V0 from the vco fit's sweep, pole from mallard.blocks)"},
        "pump": {"icp_ua": list(np.asarray(figures.icp) * 1e6), "mismatch": figures.mismatch,
                 "source": source + " (mallard.blocks)"},
        "filter": {"r_ohm": figures.r, "c1_pf": figures.c1 * 1e12, "c2_pf": figures.c2 * 1e12,
                   "preset_tau_ns": figures.preset_tau * 1e9, "source": source + " (mallard.blocks)"},
        "detector": {"reset_delay_ps": figures.reset_delay * 1e12, "source": source + " (mallard.blocks)"},
        "divider": {"delay_ps": figures.divider_delay * 1e12, "source": source + " (mallard.blocks, buffer and divider)"},
    }


def noise_sources(ring_noise, sources, params):
    """Every source as (kind, PSD of offsets) for the loop at this ratio.

    The ring's noise is measured at the ÷15 lock, and its phase noise is taken to scale with the
    square of its frequency, as for the same timing noise per cycle."""
    if not ring_noise.frequency > 0:
        raise spice.SimulationError(f"the ring's noise was measured at a frequency of {ring_noise.frequency}")
    scale = (params.ratio * params.f_ref / ring_noise.frequency) ** 2
    found = {
        "ring, thermal": ("ring", lambda offsets: scale * ring_noise.phase_noise(offsets)["thermal"]),
        "ring, flicker": ("ring", lambda offsets: scale * ring_noise.phase_noise(offsets)["flicker"]),
    }
    for name, source in sources.items():
        found[name] = (source.kind, source.at)
    return found


def cold_starts(setup, path):
    """Band, pump code and cold start time of the logic run around the model from reset, at each ratio."""
    build = setup.folder / "logic"
    build.mkdir(parents=True, exist_ok=True)
    passed, records = logic.run_cases(build, list(COLD_CASES.values()), path)
    found = {}
    for ratio, name in COLD_CASES.items():
        record = records.get(name)
        if record is None or name not in passed or not isinstance(record.get("figures"), dict):
            raise spice.SimulationError(f"the cold start case {name} did not run to a result; see {build}")
        for text in record["failed"]:
            setup.note(f"{name}: failed check {text}")
        for text in record["notes"]:
            setup.note(f"{name}: {text}")
        found[ratio] = record["figures"]
    return found


def main():
    header, netlist, folder = spice.environment()
    setup = Setup(header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"))
    spice.share(JOBS, "model")
    os.environ["OPENBLAS_NUM_THREADS"] = "1"

    # blocks and oscillator at this corner
    with ThreadPoolExecutor(2) as pool:
        measuring = pool.submit(blocks.measure, header, netlist, folder / "blocks", setup.vdd, BLOCKS_BAND)
        # Only the ÷15 band is swept, since every band takes its tuning curve (see corner_figures).
        survey = vco.survey(setup, [TUNING_RATIO * REFERENCE_HZ])
        figures = measuring.result()
    for line in figures.lines():
        setup.note(f"measured by mallard.blocks: {line}")

    data = corner_figures(setup, survey, figures)
    path = folder / "figures.json"
    path.write_text(json.dumps(data, indent=2) + "\n")

    # the logic from reset around the model, beside the ring's kicks; then the other sources'
    # noise at the pump code chosen at ÷15
    lock = survey.locks[TUNING_RATIO * REFERENCE_HZ]
    with ThreadPoolExecutor(1) as pool:
        kicking = pool.submit(isf.measure, setup, lock, folder / "isf")
        starts = cold_starts(setup, path)
        code = starts[TUNING_RATIO].get("code")
        if code is None:
            raise spice.SimulationError(f"the cold start at ratio {TUNING_RATIO} chose no pump code")
        sources = noise.measure(setup, lock, figures, code, folder / "noise")
        ring_noise = kicking.result()
    for line in ring_noise.lines():
        setup.note(f"ring noise: {line}")
    for name, source in sources.items():
        setup.note(f"{name}: {source.detail}")

    loaded = cosim.load_figures(path)
    ring = cosim.make_ring(loaded)
    results, records = {}, {}
    for ratio, found in starts.items():
        band, code = found.get("band"), found.get("code")
        if band is None or code is None:
            raise spice.SimulationError(f"the cold start at ratio {ratio} released no loop")
        params = cosim.loop_parameters(loaded, ring, band, ratio, code)
        shares, total = jitter.budget(params, noise_sources(ring_noise, sources, params))
        records[ratio] = jitter.record(shares, total, params, {name: source.detail for name, source in sources.items()})
        results[ratio] = (model.bandwidth(params), model.phase_margin(params), found.get("coldstart_s"), found["run_s"],
                          total)
        setup.note(f"ratio {ratio}: band {band}, pump code {code}, Kvco {params.kvco / 1e9:.3f} GHz/V, "
                   f"crossover {model.crossover(params) / 1e6:.2f} MHz")

    print("note: bw_mhz and pm_deg come from the loop model with this corner's measured blocks at the band and "
          "pump code that the logic chose in its cold start; coldstart_us is that run's time from reset to a phase "
          "error that stays under 10 ps")
    for bandwidth, *_ in results.values():
        print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    for _, margin, *_ in results.values():
        print(f"pm_deg = {margin:.3f}")
    for ratio, (_, _, start, length, _) in results.items():
        if start is None:
            # The run's length is then only a lower bound, but it fails the row as the loop would.
            setup.note(f"ratio {ratio}: the phase error did not stay under 10 ps within the cold start run, "
                       f"so coldstart_us gives the run's length, {length * 1e6:.3f} us")
            start = length
        print(f"coldstart_us = {start * 1e6:.4f}")
    (folder / "jitter.json").write_text(json.dumps({"corner": setup.corner, "ratios": records}, indent=1) + "\n")
    print("note: rj_ps is an estimate of random jitter from 1 to 156 MHz, from the ring's impulse sensitivity and "
          ".noise of every block at its bias points, shaped by the loop model at the ratio's band and code; the ring "
          "and the other blocks' noise are measured at the ÷15 lock point")
    for *_, total in results.values():
        print(f"rj_ps = {total:.4f}")
    setup.note(f"ngspice CPU of the bench: {spice.spent() / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
