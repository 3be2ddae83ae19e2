import math
import os
import sys

from analysis import channel, settle
from analysis.measure import MeasureError, figure, read_wrdata, settling_time


def parameter_figures(params):
    pad, switch, buffer = params["pad"], params["switch"], params["buffer"]
    figure("r_series_ohm", pad["r_series"])
    figure("c_pin_pf", pad["c_pin"] * 1e12)
    figure("c_core_pf", pad["c_core"] * 1e12)
    figure("c_mux_pf", params["mux"]["c_mux"] * 1e12)
    for level, value in zip(channel.LEVELS, params["measured"]["ron_ohm"]):
        figure(f"ron_{round(level * 100):03d}_ohm", value)
    figure("switch_k_ms", switch["k"] * 1e3)
    figure("switch_vt_v", switch["vt"])
    figure("switch_charge_a_ff", switch["c_charge_a"] * 1e15)
    figure("switch_charge_a_v", switch["v_charge_a"])
    figure("switch_charge_b_ff", switch["c_charge_b"] * 1e15)
    figure("switch_charge_b_v", switch["v_charge_b"])
    figure("precharge_k_ms", params["precharge"]["k"] * 1e3)
    figure("precharge_vt_v", params["precharge"]["vt"])
    figure("loop_ugf_mhz", params["measured"]["loop_ugf_hz"] * 1e-6)
    figure("phase_margin_deg", params["measured"]["phase_margin_deg"])
    figure("ugf_mhz", buffer["ugf"] * 1e-6)
    figure("model_loop_ugf_mhz", params["measured"]["model_loop_ugf_hz"] * 1e-6)
    figure("model_phase_margin_deg", params["measured"]["model_phase_margin_deg"])
    figure("zero_mhz", buffer["f_zero"] * 1e-6)
    figure("second_pole_mhz", buffer["f2"] * 1e-6)
    figure("third_pole_mhz", buffer["f3"] * 1e-6)
    figure("step_fit_rms_pct", params["measured"]["step_fit_rms"] * 100)
    figure("change_fit_rms_pct", params["measured"]["change_fit_rms"] * 100)
    figure("slew_up_v_us", buffer["slew_up"] * 1e-6)
    figure("slew_down_v_us", buffer["slew_down"] * 1e-6)
    figure("open_loop_gain_db", 20 * math.log10(buffer["gain"]))
    figure("offset_mv", buffer["offset"] * 1e3)
    figure("r_out_ohm", buffer["r_out"])
    figure("c_input_pf", buffer["c_input"] * 1e12)
    figure("c_gate_pf", buffer["c_gate"] * 1e12)
    figure("pair_overdrive_mv", buffer["v_ov"] * 1e3)
    figure("pair_fit_rms_mv", params["measured"]["pair_fit_rms_v"] * 1e3)
    figure("tail_lag_ns", buffer["tau_tail"] * 1e9)
    figure("bias_coupling_pct", buffer["bias_coupling"] * 100)
    figure("bias_line_ns", buffer["tau_bias"] * 1e9)
    figure("tail_static_pct", params["measured"]["tail_static"] * 100)
    figure("tail_fit_rms_pct", params["measured"]["tail_fit_rms"] * 100)
    print(f"buffer noise in the model, an estimate from .noise: {params['noise'] * 1e6:.4g} uV rms")
    figure("noise_estimate_uv", params["noise"] * 1e6)


def settling(path, columns):
    """Settling times of the change up and the change down, from a record with out, sw0 and sw1."""
    time, values = read_wrdata(path, columns)
    threshold = 0.5 * max(values["v(sw0)"])
    return {way: settling_time(time, values["v(out)"], start, start + settle.FINAL_DELAY, settle.TOLERANCE)
            for way, start in settle.connects(time, values, threshold).items()}


def errors(model, transistors):
    """Error of the model against the transistors in percent, each way."""
    if set(model) != set(transistors) or not model:
        raise MeasureError("model and transistors settled different changes")
    if min(transistors.values()) <= 0:
        raise MeasureError("a transistor settling time of zero cannot be compared")
    return {way: 100 * abs(model[way] - transistors[way]) / transistors[way] for way in model}


def main():
    corner = channel.Corner()
    params = channel.parameters(corner)
    parameter_figures(params)

    channel.run(channel.transistor_deck(os.path.join(channel.ROOT, "benches", "settle.sp"), corner),
                "settle", corner.folder)
    transistors = settling(os.path.join(corner.folder, "settle.txt"), settle.COLUMNS)
    channel.run(channel.change_deck(params, corner.vdd), "model_change", corner.folder)
    model = settling(os.path.join(corner.folder, "model_settle.txt"), ["v(out)", "v(sw0)", "v(sw1)"])

    for way in ("up", "down"):
        figure(f"transistor_settling_{way}_ns", transistors[way] * 1e9)
        figure(f"model_settling_{way}_ns", model[way] * 1e9)
    figure("settling_error_pct", max(errors(model, transistors).values()))
    figure("model_settling_ns", max(model.values()) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
