import pytest

from sarmeas import model

VREF = 0.7


def binary_parameters():
    parameters = {}
    for side in "pn":
        for bit in range(9):
            parameters[f"step_{side}_{bit}"] = VREF * 2**bit / 512
    parameters.update({"offset_cm025": 0.0, "offset_cm035": 0.0, "offset_cm045": 0.0,
                       "offset_cm060": 0.0, "dilution": 1.06, "array_c": 1.0,
                       "noise_rms": 0.0, "temperature": 27.0})
    return parameters


def test_full_scale_of_binary_steps():
    assert model.full_scale(binary_parameters()) == pytest.approx(2 * VREF, rel=1e-12)


def test_steps_out_of_order_are_refused():
    parameters = binary_parameters()
    parameters["step_p_3"], parameters["step_p_4"] = parameters["step_p_4"], parameters["step_p_3"]
    with pytest.raises(model.SimulationError):
        model.check_parameters(parameters)


def test_figures_of_reads_echoed_lines():
    text = "Circuit: steps\nstep_p_8 = 0.348406\nwarning: x = y\ndilution = 1.06266\n"
    assert model.figures_of(text) == {"step_p_8": 0.348406, "dilution": 1.06266}


def test_model_codes_of_known_inputs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    inputs = [0.1, -0.1, 0.65, -0.65, 0.8, -0.8]
    codes = model.run_model(tmp_path, binary_parameters(), 0.6, inputs, "known")
    assert list(codes) == [585, 438, 987, 36, 1023, 0]


def test_offset_moves_codes_by_dilution(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    parameters = binary_parameters()
    for name in ["offset_cm025", "offset_cm035", "offset_cm045", "offset_cm060"]:
        parameters[name] = 10 * VREF / 512 / 1.06
    # A 10 LSB trip point at the plates: 13.3 mV lies under it only when the gate-referred
    # offset is scaled by the dilution, and a turned sign would give 595 at 0.1 V.
    codes = model.run_model(tmp_path, parameters, 0.6, [0.0133, 0.1], "offset")
    assert list(codes) == [511, 575]


def test_missing_parameter_fails(tmp_path):
    parameters = binary_parameters()
    del parameters["dilution"]
    with pytest.raises(model.SimulationError):
        model.run_model(tmp_path, parameters, 0.6, [0.1], "missing")
