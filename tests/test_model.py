import tomllib
from pathlib import Path

import numpy as np
import pytest

import waves
from watcap import model
from watcap.measure import MeasureError

CAPACITORS = {"c3": 5e-12, "c4": 2.5e-12, "cf": 20e-12}
OTA2 = {"offset": 1e-3, "gain": 1000.0}
SETTLING = 0.98
INJECTION = -20e-6


def block_update(held, capacitors=CAPACITORS, ota2=OTA2, settling=SETTLING, x=0.25):
    """One update of the sampler and integrator as the derivation in model_parameters
    states it, with an injection on top, from the held Vm."""
    ratio = capacitors["c4"] / capacitors["cf"]
    divider = 1 + (1 + ratio) / ota2["gain"]
    bridge = model.bridge_sum(x)
    v1_step = -bridge / capacitors["c3"] * settling * (x - held) + 3e-4
    step = (held * (1 + 1 / ota2["gain"]) / divider - held
            + ratio * ota2["offset"] / divider - ratio * v1_step / divider + INJECTION)
    return model.Update(held=held, step=step, v1_step=v1_step)


def parameters(**changes):
    capacitors = dict(CAPACITORS, **{k: v for k, v in changes.items() if k in CAPACITORS})
    ota2 = dict(OTA2, **{k: v for k, v in changes.items() if k in OTA2})
    above = block_update(0.3, capacitors, ota2)
    below = block_update(0.2, capacitors, ota2)
    return model.model_parameters(capacitors, ota2, above, below)


# parameter arithmetic

def test_loop_coefficient_from_capacitors_and_settling():
    p = parameters()
    expected = 2 * 4.83e-12 / (1 - 0.0625) / 5e-12 * 0.125 * SETTLING / (1 + 1.125 / 1000)
    assert p.a == pytest.approx(expected, rel=1e-9)
    assert p.settling == pytest.approx(SETTLING, rel=1e-9)
    assert p.a_block == pytest.approx(p.a, rel=1e-9)
    assert p.a_rest() == pytest.approx(p.a * 0.9375)


def test_loop_coefficient_follows_c4_and_cf():
    base = parameters().a
    assert parameters(c4=5e-12).a == pytest.approx(2 * base, rel=2e-3)
    assert parameters(cf=40e-12).a == pytest.approx(base / 2, rel=2e-3)


def test_leak_and_charge_error():
    p = parameters()
    divider = 1 + 1.125 / 1000
    assert p.leak == pytest.approx(0.125 / 1000 / divider, rel=1e-9)
    assert p.e_offset == pytest.approx(0.125 * 1e-3 / divider, rel=1e-9)
    # the rest of e is the injection on V1 that CDS leaves and the planted charge
    assert p.e_injection == pytest.approx(-0.125 * 3e-4 / divider + INJECTION, rel=1e-6)


def test_offset_sign_reaches_e():
    positive = parameters(offset=1e-3)
    negative = parameters(offset=-1e-3)
    assert positive.e_offset > 0 > negative.e_offset
    assert positive.e - negative.e == pytest.approx(2 * positive.e_offset, rel=1e-9)


def test_fixed_point():
    p = parameters()
    vm = model.settled_vm(p)
    assert vm == pytest.approx((p.a * 0.25 + p.e) / (p.a + p.leak))
    assert vm == pytest.approx((1 - p.leak) * vm + p.a * (0.25 - vm) + p.e)


def test_settling_factor_refuses_a_dead_sampler():
    above = model.Update(held=0.3, step=-0.01, v1_step=0.0)
    below = model.Update(held=0.2, step=0.01, v1_step=0.0)
    with pytest.raises(MeasureError, match="ideal step"):
        model.settling_factor(above, below, 5e-12, model.bridge_sum(0.25))


def test_settling_factor_refuses_equal_starts():
    update = model.Update(held=0.25, step=0.0, v1_step=0.1)
    with pytest.raises(MeasureError, match="same Vm"):
        model.settling_factor(update, update, 5e-12, model.bridge_sum(0.25))


def test_loop_coefficient_out_of_range_is_refused():
    above = block_update(0.3)
    below = model.Update(held=0.2, step=above.step, v1_step=block_update(0.2).v1_step)
    with pytest.raises(MeasureError, match="block runs"):
        model.model_parameters(CAPACITORS, OTA2, above, below)


def test_low_ota2_gain_is_refused():
    with pytest.raises(MeasureError, match="gain"):
        parameters(gain=5.0)


# OTA2 transfer and capacitors

def test_ota2_crossing():
    vsum = np.linspace(1.64, 1.66, 2001)
    vout = np.clip(1.65 + 1000 * (1.6501 - vsum), 0, 3.3)
    assert model.input_for(vsum, vout, 1.65, "test") == pytest.approx(1.6501)
    assert model.input_for(vsum, vout, 1.9, "test") == pytest.approx(1.6501 - 0.25e-3)


def test_ota2_crossing_refuses_rising_or_flat_output():
    vsum = np.linspace(1.64, 1.66, 201)
    with pytest.raises(MeasureError, match="rises"):
        model.input_for(vsum, 1.65 + 100 * (vsum - 1.65), 1.66, "test")
    with pytest.raises(MeasureError, match="0 times"):
        model.input_for(vsum, np.full_like(vsum, 3.3), 1.65, "test")


NETLIST = """\
.subckt sampler VDD VSS VCM PM V1 IB R RB M MB MC MCB
X32 PM V1 cap_cmim l=57.7u w=57.7u
X27 V1 RB PM VDD sg13_hv_pmos w=1u l=0.5u
Cw35 PM V1 4.43e-15
Cw36 PM VSS 1e-15
.ends sampler
"""


def test_capacitors_between_takes_mim_and_wiring():
    lines = model.capacitors_between(model.subcircuit(NETLIST, "sampler"), "V1", "PM")
    assert [fields[0] for fields in lines] == ["X32", "Cw35"]


def test_missing_capacitor_or_cell_is_refused():
    with pytest.raises(MeasureError, match="no capacitor"):
        model.capacitors_between(model.subcircuit(NETLIST, "sampler"), "PM", "VCM")
    with pytest.raises(MeasureError, match="integrator"):
        model.subcircuit(NETLIST, "integrator")


# printed values and tables

def test_printed_value_must_be_there_and_numeric():
    assert model.printed("c3 = 5.0076E-12\n", "c3") == pytest.approx(5.0076e-12)
    with pytest.raises(MeasureError):
        model.printed("c4 = 2.6E-12\n", "c3")
    with pytest.raises(MeasureError):
        model.printed("c3 = nan\n", "c3")


def test_table_refuses_garbled_rows(tmp_path):
    path = tmp_path / "ota2_dc.dat"
    path.write_text(" v-sweep v(sum) v(vout)\n 1 1 3.3\n 2 2 x\n")
    with pytest.raises(MeasureError, match="not numeric"):
        model.read_table(path, 3)
    path.write_text(" v-sweep v(sum) v(vout)\n 1 1 3.3\n")
    with pytest.raises(MeasureError, match="fewer"):
        model.read_table(path, 3)


# whole-loop record

def loop_levels(start, limit, coefficient=0.25, cycles=14, before=2):
    levels = [start] * before
    while len(levels) < cycles:
        levels.append(levels[-1] + coefficient * (limit - levels[-1]))
    return levels


def test_whole_loop_limit():
    figures = model.loop_figures(waves.offset_record(0, levels=loop_levels(0.27, 0.2496)), 0.02)
    assert figures["vm"] == pytest.approx(0.2496, abs=2e-6)
    assert figures["ratio"] == pytest.approx(0.75, abs=1e-3)


def test_frozen_whole_loop_is_refused():
    record = waves.offset_record(0, levels=[0.27] * 14)
    with pytest.raises(MeasureError):
        model.loop_figures(record, 0.02)


def test_whole_loop_with_a_drifting_tail_is_refused():
    levels = loop_levels(0.27, 0.2496)
    # the last four updates each move 20 uV away from the limit
    levels[-4:] = [level + 20e-6 * (index + 1) for index, level in enumerate(levels[-4:])]
    with pytest.raises(MeasureError, match="last 4 held values"):
        model.loop_figures(waves.offset_record(0, levels=levels), 0.02)


def test_whole_loop_started_at_its_answer_is_refused():
    record = waves.offset_record(0, levels=loop_levels(0.2502, 0.25))
    with pytest.raises(MeasureError):
        model.loop_figures(record, 0.02)


# the model in Icarus

def test_model_output_must_finish_and_parse():
    good = "read 15125.0 0.25 2.7e-01\nread 46375.0 0.25 2.6e-01\ndone\n"
    reads = model.model_reads(good)
    assert reads["vm"] == pytest.approx([0.27, 0.26])
    with pytest.raises(MeasureError, match="did not finish"):
        model.model_reads(good.replace("done\n", ""))
    with pytest.raises(MeasureError, match="not numeric"):
        model.model_reads(good.replace("2.6e-01", "2.6e-O1"))


def test_model_settled_refuses_a_moving_or_frozen_run():
    moving = {"vm": np.array([0.27, 0.26, 0.255, 0.2525, 0.251, 0.2505])}
    with pytest.raises(MeasureError, match="still moving"):
        model.model_settled(moving)
    with pytest.raises(MeasureError, match="never changes"):
        model.model_settled({"vm": np.full(10, 0.27)})


def test_model_in_icarus_updates_by_the_equation(tmp_path):
    p = parameters()
    reads = model.run_model(tmp_path, p, vm_start=0.27, x_start=0.25, cycles=12)
    vm = reads["vm"]
    # the first SAMPLE follows the second read
    assert vm[0] == vm[1] == pytest.approx(0.27)
    assert vm[2] == pytest.approx((1 - p.leak) * 0.27 + p.a * (0.25 - 0.27) + p.e, rel=1e-9)
    assert vm[3] == pytest.approx((1 - p.leak) * vm[2] + p.a * (0.25 - vm[2]) + p.e, rel=1e-9)


def test_model_in_icarus_settles_at_the_fixed_point(tmp_path):
    p = parameters()
    reads = model.run_model(tmp_path, p, vm_start=0.27, x_start=0.25)
    assert model.model_settled(reads) == pytest.approx(model.settled_vm(p), abs=1e-9)


def test_model_coefficient_scales_with_the_bridge(tmp_path):
    p = parameters()
    reads = model.run_model(tmp_path, p, vm_start=0.0, x_start=-0.25, cycles=6)
    first = reads["vm"][2]
    assert first == pytest.approx(p.a * -0.25 + p.e, rel=1e-9)
    reads = model.run_model(tmp_path, p, vm_start=0.0, x_start=0.0, x_stop=0.0, cycles=6)
    assert reads["vm"][2] == pytest.approx(p.e, rel=1e-6)


def test_step_record_counts_the_model_settling(tmp_path):
    p = parameters()
    rows = model.step_record(tmp_path, p)
    held = np.array([row[2] for row in rows])
    assert held[0] == pytest.approx(p.e / (p.a_rest() + p.leak), rel=1e-6)
    # the step lands in a HOLD, so the first read after it has no update yet
    assert rows[1][1] == 0.25 and held[1] == pytest.approx(held[0], abs=1e-9)
    assert held[2] == pytest.approx((1 - p.leak) * held[1] + p.a * (0.25 - held[1]) + p.e, rel=1e-9)
    # 1 - a to the power of the cycles is the part left, and the first under 1% ends the count
    ratio = 1 - p.a - p.leak
    expected = int(np.ceil(np.log(0.01) / np.log(ratio))) + 1
    assert abs(model.settling_cycles(rows) - expected) <= 1


def test_transfer_record_error_is_the_fixed_point(tmp_path):
    p = parameters()
    rows = model.transfer_record(tmp_path, p)
    assert len(rows) == 51
    assert rows[0][0] == pytest.approx(-0.25) and rows[-1][0] == pytest.approx(0.25)
    middle = rows[25]
    assert middle[0] == pytest.approx(0.0)
    assert middle[2] == pytest.approx(p.e / (p.a_rest() + p.leak), rel=1e-6)


@pytest.mark.parametrize("pol, sign", [(1, 1), (0, -1)])
def test_self_test_pull_follows_the_force_request(tmp_path, pol, sign):
    p = parameters()
    reads = model.run_model(tmp_path, p, vm_start=0.0, x_start=0.0, cycles=8 * 60,
                            shift=0.018, test=1, pol=pol)
    settled = p.e / (p.a_rest() + p.leak)
    # one update a frame of eight periods, so the pull shows at the end only
    assert reads["vm"][-1] - settled == pytest.approx(sign * 0.018 * p.a_rest() / (p.a_rest() + p.leak),
                                                       rel=1e-3)


def coefficient_row():
    config = tomllib.loads((Path(model.ROOT) / "signoff" / "watcap.toml").read_text())
    return next(row for row in config["spec"] if row["name"] == "loop_coefficient")


def test_lowest_loop_coefficient_settles_in_24_cycles(tmp_path):
    lowest = coefficient_row()["min"]

    def cycles(a):
        p = model.Parameters(a=a, leak=0.0, e=0.0, c3=5e-12, c4=2.59e-12, cf=20e-12,
                             bridge=model.bridge_sum(0.25), settling=1.0, ota2_offset=0.0,
                             ota2_gain=1e6, a_block=a, e_offset=0.0, e_injection=0.0)
        return model.settling_cycles(model.step_record(tmp_path / f"a{a}", p))

    assert cycles(lowest) == 24
    assert cycles(lowest - 0.002) == 25
    assert cycles(2 * lowest) < 24
