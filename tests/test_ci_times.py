import pytest

from measure.bench_times import read_time
from measure.cpu_watch import TICK, cpu_seconds, owner, totals


def test_owner_of_a_bench_run():
    assert owner("/x/main/build/signoff/alpine_gather/spec/eff/tt") == ("alpine_gather", "eff")
    assert owner("build/signoff/ag_ls/spec/ls/ss_cold_sample_3") == ("ag_ls", "ls")


def test_owner_of_the_other_checks():
    assert owner("/x/main/build/signoff/ag_sw/lvs") == ("ag_sw", "checks")


def test_owner_outside_signoff():
    assert owner("/x/main") is None
    assert owner("/tmp/build/other/spec/eff") is None


def test_cpu_seconds_adds_user_and_system():
    # a command name with spaces and parentheses must not shift the fields
    fields = ["S"] + ["0"] * 10 + [str(3 * TICK), str(TICK)] + ["0"] * 30
    line = "1234 (ngspice (x) y) " + " ".join(fields)
    assert cpu_seconds(line) == pytest.approx(4.0)


def test_totals_sum_by_bench():
    seen = {("1", "10"): (("cfg", "eff"), 5.0), ("2", "11"): (("cfg", "eff"), 7.0),
            ("3", "12"): (("cfg", "hyst"), 1.0)}
    assert totals(seen) == {"cfg": {"eff": 12.0, "hyst": 1.0}}


def test_time_record(tmp_path):
    record = tmp_path / "cfg.time"
    record.write_text("3600.5 20000.25 100.75\n")
    assert read_time(record) == pytest.approx((3600.5, 20101.0))


def test_garbled_time_record_fails(tmp_path):
    record = tmp_path / "cfg.time"
    record.write_text("Command terminated by signal 9\n")
    with pytest.raises(ValueError):
        read_time(record)
