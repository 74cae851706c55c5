import pytest

from measure.bench_times import read_time
from measure.cpu_watch import TICK, cpu_seconds, owner, totals
from measure.wait_idle import idle_cores, jiffies, wait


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


class _Stat:
    """A /proc/stat that returns one given all-cores line per read."""

    def __init__(self, idle_per_step, cores=8, step=100):
        self.lines = []
        idle = total = 0
        for spare in [0] + list(idle_per_step):
            idle += spare * step
            total += cores * step
            busy = total - idle
            self.lines.append(f"cpu  {busy} 0 0 {idle} 0 0 0 0 0 0\ncpu0 0 0 0 0\n")
        self.reads = 0

    def read_text(self):
        self.reads += 1
        return self.lines[self.reads - 1]


def test_wait_idle_reads_the_all_cores_line():
    assert jiffies("cpu  1 2 3 4 5 6 7 8 9 10\ncpu0 1 1 1 1\n") == (9, 36)
    with pytest.raises(ValueError):
        jiffies("cpu0 1 2 3 4 5 6 7 8\n")


def test_wait_idle_waits_for_busy_then_a_run_of_idle_samples(tmp_path):
    # idle at first (the lead has not started), busy, one idle sample, busy, then three idle
    stat = _Stat([8, 8, 0, 4, 0, 4, 4, 4, 4])
    wait(3, 3, tmp_path / "lead.rc", stat=stat, interval=0, cores=8)
    assert stat.reads == 1 + 8


def test_wait_idle_ends_when_the_lead_has_ended(tmp_path):
    done = tmp_path / "lead.rc"
    done.write_text("0\n")
    stat = _Stat([0])
    wait(3, 3, done, stat=stat, interval=0, cores=8)
    assert stat.reads == 1


def test_idle_cores_of_two_readings():
    assert idle_cores((100, 800), (400, 1600), 8) == pytest.approx(3.0)
    assert idle_cores((5, 5), (5, 5), 8) == 8.0
