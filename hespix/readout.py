"""Column readout figures from the log of the readout bench."""

import math
import sys

from hespix.ngspice import MeasurementError, read_log

# the steady dark row before the pause, the first row after it, the packets, and a dark row after 500 e-
ROWS = ("warm", "r0", "r50", "r250", "r500", "rlag")
PACKETS = (50, 250, 500)
COLUMN_GAIN = 16.0
FULL_PACKET = 500
PAIRS = tuple(f"pair_{follower}_{pair}" for follower in ("sel", "off", "clamp") for pair in ("gs", "gd", "sd"))
PROBES = ("col_shr", "col_shs", "outa_shr", "outa_shs", "out_hold", "outa_min", "outa_late_max", "outa_late_min",
          "outa_tail1", "outa_tail2", "outa_tail3")


def names():
    """Every value the deck must print."""
    rows = [f"{probe}_{row}" for row in ROWS for probe in PROBES]
    pairs = [f"{pair}_{end}" for pair in PAIRS for end in ("min", "max")]
    return rows + pairs + ["p33_w", "p18_w", "vclamp_v", "store_held_ke", "store_generated_ke", "store_empty_ke",
                           "store_warm_ke", "store_first_ke", "sn_min_v", "tail_spacing_s"]


def approach(samples, spacing):
    """Time constant and motion still to come of OUT_A's approach to the clamp, from four samples spacing apart.

    Each step between samples is a constant drift (the sense node's leakage) plus a decaying exponential, so the
    ratio of the second differences is exp(-spacing/tau). Returns tau in seconds and the exponential's motion
    after the last sample in volts.
    """
    steps = [later - earlier for earlier, later in zip(samples, samples[1:])]
    first, second = steps[1] - steps[0], steps[2] - steps[1]
    if first == 0 or not 0 < second / first < 1:
        raise MeasurementError(f"OUT_A samples {', '.join(f'{v:.6g}' for v in samples)} do not approach a level "
                               "along a decaying exponential, so their time constant is undefined")
    ratio = second / first
    exponential_step = second / (ratio - 1) * ratio  # the exponential's part of the last step
    return -spacing / math.log(ratio), exponential_step * ratio / (1 - ratio)


def figures(values):
    """Figures of the readout bench from its printed values (volts, watts, ke-)."""

    if values["tail_spacing_s"] <= 0:
        raise MeasurementError(f"tail_spacing_s = {values['tail_spacing_s']:.4g} s: the samples before SHR are not in order")
    approaches = {row: approach([values[f"outa_tail{n}_{row}"] for n in (1, 2, 3)] + [values[f"outa_shr_{row}"]],
                                values["tail_spacing_s"]) for row in ROWS}
    tail_row = max(ROWS, key=lambda row: abs(approaches[row][1]))

    # CDS differences: the column falls with charge, the inverting amplifier output rises
    column = {row: values[f"col_shr_{row}"] - values[f"col_shs_{row}"] for row in ROWS}
    output = {row: values[f"outa_shs_{row}"] - values[f"outa_shr_{row}"] for row in ROWS}

    for supply in ("p33_w", "p18_w"):
        if values[supply] < 0:
            raise MeasurementError(f"{supply} = {values[supply]:.4g} W: a supply that delivers negative power is a sign slip")

    # every row is taken against the steady dark row
    volts_per_electron = (column["r500"] - column["warm"]) / FULL_PACKET
    if volts_per_electron == 0:
        raise MeasurementError("the 500 e- row moved the column exactly as the dark row did, so there is no conversion gain")

    # closed-loop gain; a packet that did not move the column more than the dark row leaves it undefined
    gains, undefined = {}, []
    for electrons in PACKETS:
        row = f"r{electrons}"
        column_step = column[row] - column["warm"]
        if column_step > 0:
            gains[electrons] = (output[row] - output["warm"]) / column_step
        else:
            undefined.append(f"the {electrons} e- row moved the column by {column[row]:.4g} V, not more than the "
                             f"dark row's {column['warm']:.4g} V, so its gain is undefined")

    result = {
        "cg_uv_per_e": volts_per_electron * 1e6,
        "first_row_error_e": (column["r0"] - column["warm"]) / volts_per_electron,
        "lag_e": (column["rlag"] - column["warm"]) / volts_per_electron,
        "retention_loss_e": (values["store_generated_ke"] - values["store_held_ke"]) * 1e3,
        "packet_shortfall_e": FULL_PACKET - (values["store_generated_ke"] - values["store_empty_ke"]) * 1e3,
        "pair_max_v": max(abs(values[f"{pair}_{end}"]) for pair in PAIRS for end in ("min", "max")),
        "power_uw": (values["p33_w"] + values["p18_w"]) * 1e6,
        "signal_500e_mv": (values["out_hold_r500"] - values["out_hold_warm"]) * 1e3,
        "dark_pedestal_mv": (values["out_hold_warm"] - values["vclamp_v"]) * 1e3,
        "outa_min_v": min(values[f"outa_min_{row}"] for row in ROWS),
        "settle_mv": max(values[f"outa_late_max_{row}"] - values[f"outa_late_min_{row}"] for row in ROWS) * 1e3,
        "sn_min_v": values["sn_min_v"],
        "outa_tau_us": max(tau for tau, _ in approaches.values()) * 1e6,
        "outa_tail_mv": approaches[tail_row][1] * 1e3,
        "dark_store_e": (values["store_first_ke"] - values["store_warm_ke"]) * 1e3,
    }
    if not undefined:
        result["gain_error_pct"] = max(abs(gains[n] / COLUMN_GAIN - 1) for n in PACKETS) * 100
    result.update({f"gain_r{n}": gain for n, gain in gains.items()})
    return result, undefined


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m hespix.readout RUN_LOG", file=sys.stderr)
        return 2

    try:
        result, undefined = figures(read_log(argv[0], names()))
    except (MeasurementError, OSError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    for reason in undefined:
        print(f"gain error not printed: {reason}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
