import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure.spice import SimulationError, spice_number  # noqa: E402
from measure.waves import MeasureError  # noqa: E402


def sweep_line(c, f, power, tr, dump=4.0, periods=8):
    return (f"code {c} {f} power_uw {power:.5f} cell_uw {power * 1.3:.5f} tr_us {tr:.5f} "
            f"dump_us {dump:.5f} periods {periods} vpv 1.00000 vsc_max 2.61000")


def full_sweep(power=lambda c, f: 10.0 + c + 2 * f, tr=lambda c, f: 100.0 / (10.0 + c + 2 * f)):
    return "\n".join(sweep_line(c, f, power(c, f), tr(c, f)) for f in range(8) for c in range(8))


def test_sweep_reads_every_code():
    codes = model.parse_sweep(full_sweep())
    assert len(codes) == 64
    assert codes[(3, 2)]["power"] == pytest.approx(17.0)
    assert codes[(3, 2)]["tr"] == pytest.approx(100.0 / 17.0, rel=1e-5)


def test_sweep_with_a_missing_code_fails():
    text = "\n".join(full_sweep().splitlines()[:-1])
    with pytest.raises(MeasureError):
        model.parse_sweep(text)


def test_sweep_with_a_garbled_line_fails():
    lines = full_sweep().splitlines()
    lines[10] = lines[10].replace("tr_us", "tr_ms")
    with pytest.raises(MeasureError):
        model.parse_sweep("\n".join(lines))


def test_lock_line():
    lock, vsc_max, search_ms = model.parse_lock("x\nlock 6 3 vsc_max 2.63100 search_ms 61.250\n")
    assert lock == (6, 3) and vsc_max == pytest.approx(2.631) and search_ms == pytest.approx(61.25)
    with pytest.raises(MeasureError):
        model.parse_lock("lock 6 3 vsc_max 2.631 search_ms 61.25\nlock 7 3 vsc_max 2.6 search_ms 1\n")
    with pytest.raises(MeasureError):
        model.parse_lock("no lock here\n")


def test_scaled_tr_takes_the_dump_length_out():
    assert model.scaled_tr({"tr": 50.0, "dump": 5.0}) == pytest.approx(40.0)
    assert model.scaled_tr({"tr": 50.0, "dump": 2.0}) == pytest.approx(100.0)


def rows(*pairs):
    return {index: {"power": power, "tr": tr, "dump": 4.0} for index, (power, tr) in enumerate(pairs)}


def test_order_error_in_both_orders():
    codes = rows((10.0, 50.0), (12.0, 52.0))
    assert model.order_errors(codes, [(0, 1)]) == 1
    assert model.order_errors(codes, [(1, 0)]) == 1
    ordered = rows((10.0, 50.0), (12.0, 45.0))
    assert model.order_errors(ordered, [(0, 1)]) == 0
    assert model.order_errors(ordered, [(1, 0)]) == 0


def test_order_error_needs_more_than_one_clock_of_tr():
    # 250 ns of a 50 us T_R is 0.5%: a 0.2% rise is a tie, a 1% rise is not
    tie = rows((10.0, 50.0), (10.02, 50.0))
    assert model.order_errors(tie, [(0, 1)]) == 0
    rise = rows((10.0, 50.0), (10.1, 50.0))
    assert model.order_errors(rise, [(0, 1)]) == 1


def test_codes_that_deliver_nothing_are_left_out():
    codes = rows((0.0, 0.0), (5.0, 80.0))
    assert model.order_errors(codes, [(0, 1)]) == 0


def test_cell_mpp_at_300_lux():
    # the bench cell's maximum power point at 300 lux is 28.1 uW
    assert model.cell_mpp(300) == pytest.approx(28.1e-6, rel=0.01)
    assert model.cell_mpp(600) == pytest.approx(64.1e-6, rel=0.01)


def test_plate_from_the_netlist():
    units = "".join(f"XC{k} COM U{k} cap_cmim w=115.4e-6 l=115.4e-6 m=1\nCP{k} U{k} VSS 120f m=1\n"
                    for k in range(8))
    netlist = f".subckt ag_other A\nCP0 A 0 1p\n.ends\n.subckt ag_capbank COM SW VSS\n{units}.ends\n"
    assert model.plate_capacitance(netlist) == pytest.approx(120e-15)
    with pytest.raises(SimulationError):
        model.plate_capacitance(netlist.replace("CP7 U7 VSS 120f", "CP7 U7 VSS 130f"))
    with pytest.raises(SimulationError):
        model.plate_capacitance(netlist.replace("CP7 U7 VSS 120f m=1\n", ""))


def test_spice_numbers():
    assert spice_number("120f") == pytest.approx(120e-15)
    assert spice_number("4.7meg") == pytest.approx(4.7e6)
    assert spice_number("2u") == pytest.approx(2e-6)
    assert spice_number("1e-9") == pytest.approx(1e-9)
    with pytest.raises(SimulationError):
        spice_number("abc")
