# ==============================================================================
# test_runtimes.py : longest run of each bench against its time-out
# ==============================================================================

import os

import pytest

from satvo import runtimes

CONFIG = """
[[bench]]
name    = "trim"
deck    = "benches/trim.sp"
minutes = 10

[[bench]]
name    = "converter"
command = "python3 -m satvo.converter"
minutes = 2.5
"""


def run_folder(spec, bench, corner, seconds, log="run.log"):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (1000.0, 1000.0))
    os.utime(folder / log, (1000.0 + seconds, 1000.0 + seconds))
    return folder


# ------------------------------------------------------------------------------
# Time-outs
# ------------------------------------------------------------------------------

def test_time_outs_read_every_bench():
    assert runtimes.time_outs(CONFIG) == {"trim": 10.0, "converter": 2.5}


def test_a_bench_without_its_time_out_fails():
    with pytest.raises(runtimes.RuntimeReadError, match="converter"):
        runtimes.time_outs(CONFIG.replace("minutes = 2.5", ""))
    with pytest.raises(runtimes.RuntimeReadError, match="trim"):
        runtimes.time_outs(CONFIG.replace("minutes = 10", "minutes = 0"))


def test_a_garbled_or_empty_configuration_fails():
    with pytest.raises(runtimes.RuntimeReadError, match="not read"):
        runtimes.time_outs(CONFIG.replace("[[bench]]", "[[bench", 1))
    with pytest.raises(runtimes.RuntimeReadError, match="no bench"):
        runtimes.time_outs("include = 'x.toml'\n")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_run_seconds_of_a_deck_and_of_a_command(tmp_path):
    assert runtimes.run_seconds(run_folder(tmp_path, "trim", "tt", 95.0)) == pytest.approx(95.0)
    assert runtimes.run_seconds(run_folder(tmp_path, "converter", "tt", 7.5, "command.log")) == pytest.approx(7.5)


def test_a_queued_run_starts_when_its_inputs_are_first_read(tmp_path):
    folder = run_folder(tmp_path, "converter", "tt_sample_2", 550.0, "command.log")
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "header.spice").write_text("* header\n")
    os.utime(folder / "cells.spice", (1280.0, 1000.0))
    os.utime(folder / "header.spice", (1275.0, 1000.0))
    assert runtimes.run_seconds(folder) == pytest.approx(275.0)


def test_inputs_without_a_recorded_read_leave_the_command_line_as_the_start(tmp_path):
    folder = run_folder(tmp_path, "trim", "tt", 95.0)
    (folder / "run.sp").write_text("* deck\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    assert runtimes.run_seconds(folder) == pytest.approx(95.0)
    os.utime(folder / "run.sp", (990.0, 1000.0))
    assert runtimes.run_seconds(folder) == pytest.approx(95.0)


def test_a_post_script_ends_its_run(tmp_path):
    folder = run_folder(tmp_path, "comparator_delay", "tt", 40.0)
    (folder / "post.log.cmd").write_text("python3 -m satvo.capture\n")
    (folder / "post.log").write_text("capture_margin_ns = 0.3\n")
    os.utime(folder / "post.log.cmd", (1040.0, 1040.0))
    os.utime(folder / "post.log", (1042.5, 1042.5))
    assert runtimes.run_seconds(folder) == pytest.approx(42.5)
    (folder / "post.log").unlink()
    with pytest.raises(runtimes.RuntimeReadError, match="post.log"):
        runtimes.run_seconds(folder)


def test_the_longest_run_is_found_in_either_order(tmp_path):
    for first, second in ((30.0, 120.0), (120.0, 30.0)):
        run = tmp_path / f"order_{first:.0f}"
        run_folder(run / "spec", "trim", "ss_cold", first)
        run_folder(run / "spec", "trim", "tt", second)
        seconds, name = runtimes.longest_runs(run, ["trim"])["trim"]
        assert seconds == pytest.approx(120.0)
        assert name == ("ss_cold" if first > second else "tt")


def test_a_planted_fault_counts_with_its_name(tmp_path):
    run_folder(tmp_path / "spec", "converter", "tt", 300.0, "command.log")
    run_folder(tmp_path / "faults" / "trim_stuck_mid" / "run" / "spec", "converter", "tt_sample_3", 420.0, "command.log")
    run_folder(tmp_path / "faults" / "dac_bits_crossed" / "run" / "spec", "converter", "tt", 200.0, "command.log")
    seconds, name = runtimes.longest_runs(tmp_path, ["converter"])["converter"]
    assert seconds == pytest.approx(420.0)
    assert name == "trim_stuck_mid:tt_sample_3"


def test_a_bench_without_runs_or_a_run_without_its_log_fails(tmp_path):
    run_folder(tmp_path / "spec", "trim", "tt", 10.0)
    run_folder(tmp_path / "faults" / "slip" / "run" / "spec", "converter", "tt", 10.0, "command.log")
    with pytest.raises(runtimes.RuntimeReadError, match="converter"):
        runtimes.longest_runs(tmp_path, ["trim", "converter"])
    (tmp_path / "spec" / "trim" / "tt" / "run.log").unlink()
    with pytest.raises(runtimes.RuntimeReadError, match="no run.log"):
        runtimes.longest_runs(tmp_path, ["trim"])


def test_a_folder_without_a_command_line_or_with_a_log_older_than_it_fails(tmp_path):
    (tmp_path / "trim" / "tt").mkdir(parents=True)
    with pytest.raises(runtimes.RuntimeReadError, match="command line"):
        runtimes.run_seconds(tmp_path / "trim" / "tt")
    with pytest.raises(runtimes.RuntimeReadError, match="older"):
        runtimes.run_seconds(run_folder(tmp_path, "converter", "tt", -5.0))


def test_inputs_read_after_the_run_ended_are_not_its_start(tmp_path):
    folder = run_folder(tmp_path, "flow", "tt", 170.0, "command.log")
    (folder / "cells.spice").write_text("* cells\n")
    os.utime(folder / "cells.spice", (1400.0, 1000.0))
    assert runtimes.run_seconds(folder) == pytest.approx(170.0)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_gives_the_ratio_and_flags_a_short_time_out():
    lines = runtimes.report({"trim": (100.0, "tt"), "converter": (60.0, "ss_cold")}, {"trim": 10.0, "converter": 2.5})
    trim = next(line for line in lines if line.startswith("trim"))
    converter = next(line for line in lines if line.startswith("converter"))
    assert trim.split()[1:5] == ["100.0", "tt", "600", "6.0"]
    assert "below" not in trim
    assert converter.split()[1:5] == ["60.0", "ss_cold", "150", "2.5"]
    assert converter.endswith("below 3")


def test_main_fails_on_a_missing_run_folder(tmp_path, capsys):
    config = tmp_path / "satvo.toml"
    config.write_text(CONFIG)
    run_folder(tmp_path / "run" / "spec", "trim", "tt", 12.0)
    with pytest.raises(SystemExit, match="converter"):
        runtimes.main([str(config), str(tmp_path / "run")])
    run_folder(tmp_path / "run" / "spec", "converter", "tt", 30.0, "command.log")
    runtimes.main([str(config), str(tmp_path / "run")])
    assert "converter" in capsys.readouterr().out
