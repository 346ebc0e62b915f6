import math
import shutil

import pytest

from measure import agreement, model_run
from measure.model_bench import centre

IDEAL = "tests/cases/model_params_ideal.txt"

def edited(tmp_path, changes):
    lines = []
    for line in open(IDEAL).read().splitlines():
        name = line.split()[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} {changes[name]}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_loop_gives_the_code_of_each_centre(tmp_path):
    codes, cpu = model_run.run(IDEAL, [centre(0), centre(37), centre(128), centre(255)], tmp_path, "ideal", jobs=2)
    assert codes == [0, 37, 128, 255]
    assert cpu > 0


def test_input_beyond_full_scale_saturates(tmp_path):
    codes, _ = model_run.run(IDEAL, [0.6, -0.6], tmp_path, "beyond")
    assert codes == [255, 0]


def test_offsets_move_the_code_by_their_sign(tmp_path):
    # the ota offset is referred to the input through both resistors, 2 vos at a ratio of 1
    up = edited(tmp_path, {"ota_offset_mv": -3.9})
    codes, _ = model_run.run(up, [centre(128)], tmp_path, "up")
    assert codes == [130]
    down = edited(tmp_path, {"ota_offset_mv": 3.9})
    codes, _ = model_run.run(down, [centre(128)], tmp_path, "down")
    assert codes == [126]


def test_dac_ratio_sets_the_gain(tmp_path):
    # a dac path 2 % longer scales the input by 1.02, 2.4 lsb at code 248 and -1.9 lsb at code 8
    path = edited(tmp_path, {"dac_ratio": 1.02})
    codes, _ = model_run.run(path, [centre(248), centre(8)], tmp_path, "ratio")
    assert codes == [250, 6]


def leaky_run(vin, gain_db, rc_ns):
    """State after a time with the dac at one level, for a leaky integrator with no delays, stepped exactly."""
    gain = 10 ** (gain_db / 20)
    slowed = rc_ns * (1 + 1 / gain)
    leak = 2 / (gain * slowed)

    def run(state, one, time):
        drive = (vin + (-0.5 if one else 0.5)) / slowed
        decay = math.exp(-leak * time)
        return state * decay + drive / leak * (1 - decay)
    return run


def leaky_loop(vin, gain_db, rc_ns=101.0, period_ns=25.0):
    """Code of a loop with a leaky integrator and no delays, stepped exactly a period at a time."""
    run = leaky_run(vin, gain_db, rc_ns)
    state = run(0.0, True, period_ns)
    count = 0
    for _ in range(256):
        one = state > 0
        count += one
        state = run(state, one, period_ns)
    return min(count, 255)


def test_low_gain_leaks_towards_mid_scale(tmp_path):
    path = edited(tmp_path, {"ota_gain_neg_db": 20, "ota_gain_mid_db": 20, "ota_gain_pos_db": 20})
    inputs = [centre(252), centre(128), centre(30)]
    codes, _ = model_run.run(path, inputs, tmp_path, "leak")
    assert codes == [leaky_loop(value, 20) for value in inputs]
    assert codes == [248, 128, 34]


def late_loop(vin, gain_db, decision_ns, decision_1mv_ns, clkd_ns, dac_ns, rc_ns=101.0, period_ns=25.0):
    """Code of a leaky loop whose comparator decides later as the overdrive shrinks, and whose flip-flop keeps the
    latch's last decision when CLKD comes first; the dac switches dac_ns after each comparator clock. Also the
    closest that any decision came to CLKD, in ns."""
    run = leaky_run(vin, gain_db, rc_ns)
    # the reset opens on CLKD, with the dac forced to a one until the first counted bit
    state = run(0.0, True, period_ns - clkd_ns)
    latch, before, count, closest = False, True, 0, period_ns
    for _ in range(256):
        size = abs(state)
        delay = decision_ns
        if size < 0.01:
            delay += (decision_1mv_ns - decision_ns) * math.log10(0.01 / size)
        closest = min(closest, abs(delay - clkd_ns))
        if delay < clkd_ns:
            latch = state > 0
        one = latch
        latch = state > 0
        count += one
        state = run(run(state, before, dac_ns), one, period_ns - dac_ns)
        before = one
    return min(count, 255), closest


def test_late_decisions_keep_the_last_bit(tmp_path):
    # decisions within 6.3 mV of the threshold come after CLKD, and with the leak these four codes move by one
    changes = {"ota_gain_neg_db": 20, "ota_gain_mid_db": 20, "ota_gain_pos_db": 20, "comparator_delay_ns": 1.5,
               "comparator_delay_1mv_ns": 4.0, "clkd_delay_ns": 2.0, "dac_rise_ns": 2.01, "dac_fall_ns": 2.01}
    inputs = [0.136434, -0.365526, -0.070095, 0.323952]
    codes, _ = model_run.run(edited(tmp_path, changes), inputs, tmp_path, "late")
    expected = [late_loop(value, 20, 1.5, 4.0, 2.0, 2.01) for value in inputs]
    assert min(closest for _, closest in expected) > 0.05
    assert codes == [code for code, _ in expected]
    assert codes == [162, 37, 109, 208]
    # a comparator as quick at 1 mV as at 10 mV gives the codes of the plain leaky loop
    prompt = edited(tmp_path, {**changes, "comparator_delay_1mv_ns": 1.5})
    codes, _ = model_run.run(prompt, inputs, tmp_path, "prompt")
    assert codes == [161, 38, 110, 207]


def test_missing_parameter_or_file_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="dac_rise_ns"):
        model_run.run(edited(tmp_path, {"dac_rise_ns": None}), [0.0], tmp_path, "missing")
    with pytest.raises(model_run.ModelError, match="comparator_delay_1mv_ns"):
        model_run.run(edited(tmp_path, {"comparator_delay_1mv_ns": None}), [0.0], tmp_path, "missing")
    with pytest.raises(model_run.ModelError, match="out of range"):
        model_run.run(edited(tmp_path, {"comparator_delay_1mv_ns": 0.0005}), [0.0], tmp_path, "faster")
    with pytest.raises(model_run.ModelError, match="missing"):
        model_run.run(tmp_path / "none.txt", [0.0], tmp_path, "none")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(open(IDEAL).read().replace("rc_ns 101", "rc_ns"))
    with pytest.raises(model_run.ModelError, match="rc_ns"):
        model_run.run(garbled, [0.0], tmp_path, "garbled")


def test_deck_is_flattened_with_the_root(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "part.inc").write_text("vclock a 0 1\n.model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    (tmp_path / "deck.sp").write_text("title\n.include inner/part.inc\n.end\n")
    text = agreement.flatten(tmp_path / "deck.sp")
    assert "vclock a 0 1" in text
    assert f"{model_run.ROOT}/build/x.vvp" in text
    assert ".include" not in text
    with pytest.raises(FileNotFoundError):
        agreement.flatten(tmp_path / "absent.sp")
    assert shutil.which("ngspice") is not None


def test_agreement_code_comes_from_the_row_or_sits_at_mid_scale():
    assert agreement.input_code({}) == 128
    assert agreement.input_code({"SIGNOFF_INPUT_CODE": "16"}) == 16
    assert agreement.input_code({"SIGNOFF_INPUT_CODE": "240.0"}) == 240
    for text in ("", "sixteen", "16.5", "256", "-1"):
        with pytest.raises(model_run.ModelError, match="input_code"):
            agreement.input_code({"SIGNOFF_INPUT_CODE": text})


# count plus state at the end of the counted window

@pytest.mark.parametrize("rc_ns", [101, 202])
def test_count_plus_state_follows_the_input(tmp_path, rc_ns):
    # the state holds the forced period and 257 periods of input, so the total is 257 vin + 127.5 at any rc
    path = edited(tmp_path, {"rc_ns": rc_ns})
    inputs = [centre(0), centre(16), centre(128) + 0.3 / 256, centre(128) - 0.3 / 256, centre(240)]
    found, _ = model_run.run_with_states(path, inputs, tmp_path, "states")
    parameters = agreement.read_parameters(path)
    for value, (code, state) in zip(inputs, found):
        assert code + agreement.state_lsb(state, parameters) == pytest.approx(257 * value + 127.5, abs=0.01)


def test_state_in_counts():
    assert agreement.state_lsb(0.2475, {"rc_ns": 101.0, "dac_ratio": 1.0}) == pytest.approx(0.9999, abs=1e-4)
    assert agreement.state_lsb(-0.2475, {"rc_ns": 202.0, "dac_ratio": 1.0}) == pytest.approx(-1.9998, abs=1e-4)
    assert agreement.state_lsb(0.2475, {"rc_ns": 101.0, "dac_ratio": 1.01}) == pytest.approx(1.0099, abs=1e-4)


def test_parameters_and_state_missing_or_garbled(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("rc_ns 101\n")
    with pytest.raises(model_run.ModelError, match="dac_ratio"):
        agreement.read_parameters(path)
    path.write_text("rc_ns 1o1\ndac_ratio 1\n")
    with pytest.raises(model_run.ModelError, match="rc_ns"):
        agreement.read_parameters(path)
    log = tmp_path / "run.log"
    for text in ("power_mw = 0.7\n", "end_state_v = 0.1\nend_state_v = 0.2\n", "end_state_v = none\n"):
        log.write_text(text)
        with pytest.raises(model_run.ModelError, match="end_state_v"):
            agreement.end_state(log)
    log.write_text("end_state_v = -0.12\n")
    assert agreement.end_state(log) == -0.12


def test_codes_file_garbled_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0.001953125 128 1.2e-04\n")
    assert model_run.read_codes(path, [0.001953125]) == {0.001953125: (128, 1.2e-04)}
    for text in ("0.001953125 128\n", "0.001953125 128 x\n", "0.002953125 128 1e-4\n", ""):
        path.write_text(text)
        with pytest.raises(model_run.ModelError):
            model_run.read_codes(path, [0.001953125])

