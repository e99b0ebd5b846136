# ------------------------------------------------------------------------------
# model_bench.py    model bench: block runs, link model, training
# ------------------------------------------------------------------------------
import argparse
import json
import sys
import time

import numpy as np

from model import link
from sim import blocks, rawfile, spice


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Figures saved beside the log
# ------------------------------------------------------------------------------
def plain(value):
    """A figure as JSON takes it: arrays and numpy numbers become lists and floats."""
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (np.floating, np.integer)):
        return float(value)
    return value


def save_figures(figures, prediction, params, path):
    """The run's figures as JSON in its own folder, for reading after the run."""
    path.write_text(json.dumps({"figures": plain(figures), "prediction": plain(prediction),
                                "plusargs": plain(params)}, indent=1))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)

    corner, header, cells, folder = spice.bench_environment("model", blocks.LEAF_CELLS, args.corner, args.dir)
    print(f"model bench at {corner}, run folder {folder}")
    started = time.process_time()

    figures = blocks.characterise(header, cells, folder / "blocks")
    figures["corner"] = corner
    prediction = link.predict(figures)
    params = blocks.plusargs(figures, prediction)
    save_figures(figures, prediction, params, folder / "model_figures.json")
    report(corner, figures, prediction, params)

    blocks_cpu = sum(figures["cpu_seconds"].values())
    print("ngspice CPU seconds by block run: " +
          ", ".join(f"{name} {seconds:.1f}" for name, seconds in figures["cpu_seconds"].items()))
    print(f"block runs and link model: {blocks_cpu:.1f} CPU s in ngspice, "
          f"{time.process_time() - started:.1f} CPU s in Python")

    # Training with d3 dead, on the SystemVerilog model with this corner's figures
    try:
        from sim import logic
    except ImportError as error:
        raise BenchError(f"no training run: the logic's sim.logic.train is not there ({error})") from None
    training = logic.train(params, folder / "training", dead_lane=3)
    print(f"training_us = {float(training):.3f}")

    print(f"cost: whole bench {time.process_time() - started + blocks.cpu_seconds():.1f} CPU s "
          f"with the training run")
    return 0


def report(corner, figures, prediction, params):
    print(f"trim code from the search at typical: {figures['code_typical']}; at {corner} the search "
          f"would end at {figures['code_corner']}")
    print(f"front end at code {figures['code_typical']}: threshold {figures['threshold_found_mv']:.2f} mV "
          f"against vref {figures['vref_mv']:.2f} mV, step {figures['trim_step_mv']:.3f} mV, "
          f"gain {figures['gain']:.2f}, bandwidth {figures['bandwidth_ghz']:.2f} GHz")
    print(f"offset at the zero code for the SystemVerilog model {figures['offset_mv']:.3f} mV "
          f"(cal-mode bracket {figures['offset_bracket_mv'][0]:.3f} to {figures['offset_bracket_mv'][1]:.3f} mV, "
          f"from the cal-low threshold {figures['offset_from_threshold_mv']:.3f} mV)")
    print(f"assumed noise {link.NOISE_MV} mV rms at the pad (input-referred), jitter {link.JITTER_PS} ps rms "
          f"of the sampling clock against the data, quadrature error {link.QUADRATURE_PS} ps")

    print(f"eye_height_mv = {prediction['eye_height_mv']:.2f}")
    print(f"eye_width_model_ps = {prediction['eye_width_ps']:.2f}")
    print(f"sampling_margin_ps = {prediction['margin_rise_ps']:.2f}")
    print(f"sampling_margin_ps = {prediction['margin_fall_ps']:.2f}")
    print(f"ber_log10_long = {prediction['ber_log10_long']:.1f}")
    print(f"ber_log10_default = {prediction['ber_log10']:.1f}")

    print("terms kept apart (ps):")
    print(f"pattern_term_ps = {prediction['pattern_ps']:.2f}")
    print(f"duty_edge_shift_ps = {prediction['duty_edge_ps']:.2f}")
    print(f"duty_offset_residual_mv = {prediction['offset_residual_mv']:.3f}")
    print(f"duty_threshold_error_mv = {prediction['threshold_error_mv']:.3f}")
    print(f"leaf_duty_error_ps = {prediction['duty_error_ps']:.2f}")
    print(f"data_path_ps = {prediction['data_path_ps']:.2f}")
    print(f"clock_path_ps = {prediction['clock_path_ps']:.2f}")
    print(f"converter_data_lane_ps = {prediction['converter_data_ps']:.2f}")
    print(f"converter_clock_lane_ps = {prediction['converter_clock_ps']:.2f}")
    difference = sum(figures[f"converter_tree_root_{edge}_ps"] - figures[f"converter_replica_root_{edge}_ps"]
                     for edge in ("rise", "fall")) / 2
    print(f"converter_root_difference_ps = {difference:.2f}")
    for edge in ("rise", "fall"):
        print(f"converter delay after runs of 1 to {len(figures[f'fe_run_{edge}_ps'])} bits, {edge} (ps): " +
              " ".join(f"{delay:.1f}" for delay in figures[f"fe_run_{edge}_ps"]) +
              f"; after a settled level {figures[f'fe_data_{edge}_ps']:.1f}")
    print(f"replica_delay_model_ps = {prediction['replica_ps']:.2f}")
    print(f"tree_delay_model_ps = {prediction['tree_ps']:.2f}")
    for sampler in ("rise", "fall"):
        print(f"{sampler} sampler: setup margin {prediction[f'setup_{sampler}_ps']:.1f} ps, hold margin "
              f"{prediction[f'hold_{sampler}_ps']:.1f} ps, place {prediction[f'place_{sampler}_ps']:.1f} ps")
    print(f"clock lane 1010 at the far pad, rising / falling: crossing {figures['clock_cross_rise_ps']:.1f} / "
          f"{figures['clock_cross_fall_ps']:.1f} ps after its source edges (block run), "
          f"{prediction['clock_cross_superposed_rise_ps']:.1f} / {prediction['clock_cross_superposed_fall_ps']:.1f} ps "
          f"(superposed, used on the lengthened routes only); "
          f"slope {figures['clock_slope_rise_mv_per_ps']:.3f} / {figures['clock_slope_fall_mv_per_ps']:.3f} mV/ps; "
          f"referred to the pad where the converter decides (clock rows with its code moved either way) "
          f"{figures['clock_edge_slope_rise_mv_per_ps']:.3f} / {figures['clock_edge_slope_fall_mv_per_ps']:.3f} mV/ps")
    print(f"sampler setup and hold, rising data {figures['flop_setup_rise_ps']:.1f} and "
          f"{figures['flop_hold_rise_ps']:.1f} ps, falling data {figures['flop_setup_fall_ps']:.1f} and "
          f"{figures['flop_hold_fall_ps']:.1f} ps; the SystemVerilog model takes the worse edge's, "
          f"{figures['flop_setup_ps']:.1f} and {figures['flop_hold_ps']:.1f} ps")
    print("plusargs for the SystemVerilog model: " +
          " ".join(f"+{name}={value:.4g}" for name, value in params.items()))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, link.ModelError, rawfile.RawFileError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
