"""Column readout figures from the log of the readout bench."""

import sys

from hespix.ngspice import MeasurementError, read_log

ROWS = (0, 50, 250, 500)
PACKETS = (50, 250, 500)
COLUMN_GAIN = 16.0
PAIRS = ("pair_sel_gs", "pair_sel_gd", "pair_sel_sd", "pair_off_gs", "pair_off_gd", "pair_off_sd")


def names():
    """Every value the deck must print."""
    rows = [f"{probe}_r{electrons}"
            for electrons in ROWS
            for probe in ("col_shr", "col_shs", "outa_shr", "outa_shs", "out_hold")]
    pairs = [f"{pair}_{end}" for pair in PAIRS for end in ("min", "max")]
    return rows + pairs + ["p33_w", "p18_w", "vclamp_v", "col_shr_warm", "col_shs_warm"]


def figures(values):
    """Figures of the readout bench from its printed values (volts, watts)."""

    # CDS differences: the column falls with charge, the inverting amplifier output rises
    column = {n: values[f"col_shr_r{n}"] - values[f"col_shs_r{n}"] for n in ROWS}
    output = {n: values[f"outa_shs_r{n}"] - values[f"outa_shr_r{n}"] for n in ROWS}

    for supply in ("p33_w", "p18_w"):
        if values[supply] < 0:
            raise MeasurementError(f"{supply} = {values[supply]:.4g} W: a supply that delivers negative power is a sign slip")

    # closed-loop gain, dark row subtracted; a packet that did not move the column more than the dark row
    # leaves its gain, and so the gain error, undefined
    gains, undefined = {}, []
    for n in PACKETS:
        column_step = column[n] - column[0]
        if column_step > 0:
            gains[n] = (output[n] - output[0]) / column_step
        else:
            undefined.append(f"the {n} e- row moved the column by {column[n]:.4g} V, not more than the dark row's "
                             f"{column[0]:.4g} V, so its gain is undefined")

    # the dark row, read first after the pause, against the steady dark row before it
    volts_per_electron = (column[500] - column[0]) / 500
    if volts_per_electron == 0:
        raise MeasurementError("the 500 e- row moved the column exactly as the dark row did, so there is no conversion gain")
    steady_dark = values["col_shr_warm"] - values["col_shs_warm"]

    result = {
        "cg_uv_per_e": volts_per_electron * 1e6,
        "first_row_error_e": (column[0] - steady_dark) / volts_per_electron,
        "pair_max_v": max(abs(values[f"{pair}_{end}"]) for pair in PAIRS for end in ("min", "max")),
        "power_uw": (values["p33_w"] + values["p18_w"]) * 1e6,
        "signal_500e_mv": (values["out_hold_r500"] - values["out_hold_r0"]) * 1e3,
        "dark_pedestal_mv": (values["out_hold_r0"] - values["vclamp_v"]) * 1e3,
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
