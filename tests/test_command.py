import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "command.py"
CASES = Path(__file__).parent / "cases"
HEADER = CASES / "command_header.spice"
NETLIST = CASES / "command_divider.spice"

sys.path.insert(0, str(ROOT / "benches"))
import command  # noqa: E402


def bench(tmp_path, deck, *options, netlist=NETLIST, environment=None, signoff=False):
    """Runs the command bench on one of the divider decks; signoff gives the paths as signoff does."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    paths = {"header": HEADER, "netlist": netlist, "dir": tmp_path / "run"}
    arguments = [sys.executable, str(SCRIPT), "--deck", str(CASES / f"command_{deck}.sp")]
    if signoff:
        env.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in paths.items()})
    else:
        for key, value in paths.items():
            arguments += [f"--{key}", str(value)]
    env.update(environment or {})
    return subprocess.run(arguments + list(options), capture_output=True, text=True, env=env, cwd=ROOT)


def test_figures_printed_from_the_log_and_the_post(tmp_path):
    post = f"{sys.executable} -c 'print(\"settled = 1\")'"
    result = bench(tmp_path, "good", "--output", "divider.txt", "--post", post)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["ratio = 0.75", "settled = 1"]
    assert "0 kit MOS instances" in result.stderr


def test_paths_taken_from_signoff(tmp_path):
    result = bench(tmp_path, "good", signoff=True)
    assert result.returncode == 0, result.stderr
    deck = (tmp_path / "run" / "bench.sp").read_text().splitlines()
    assert deck[:3] == ["divider bench, figures from the log and from a written record",
                        f".include {HEADER.resolve()}", f".include {(tmp_path / 'run' / 'reduced.spice').resolve()}"]


def test_unreduced_netlist_included_as_it_is(tmp_path):
    result = bench(tmp_path, "good", "--unreduced")
    assert result.returncode == 0, result.stderr
    assert f".include {NETLIST.resolve()}" in (tmp_path / "run" / "bench.sp").read_text()
    assert not (tmp_path / "run" / "reduced.spice").exists()


def test_root_given_to_the_deck(tmp_path):
    bench(tmp_path, "cosim")
    assert f'simulation="{ROOT.resolve()}/build/no_such_folder/controller.so"' in \
        (tmp_path / "run" / "bench.sp").read_text()


@pytest.mark.parametrize("deck, words", [
    ("error", "a missing vector: Warning from checkvalid: vector nosuch"),
    ("measure", "Error: measure  rise_time"),
    ("cosim", "a library that did not load: Cannot open shared library"),
])
def test_log_trouble_fails(tmp_path, deck, words):
    result = bench(tmp_path, deck)
    assert result.returncode == 1
    assert words in result.stderr
    assert "ratio = 0.75" not in result.stdout


@pytest.mark.parametrize("line, what", [
    ("Error: no such vector v(x)", "an error"),
    ("ERROR: fatal", "an error"),
    ("PPerror: syntax", "an error"),
    (" meas tran rise_time when v(mid)=2 rise=1 failed!", "a failed measure"),
    ("Cannot open shared library /x/trim_ctrl.so: no such file", "a library that did not load"),
    ("Instance: atrim   Message: d_cosim failed to load simulation binary /x/trim_ctrl.so.", "a d_cosim model"),
    ("Warning from checkvalid: vector tx is not available or has zero length.", "a missing vector"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node x", "an aborted"),
    ("tran simulation(s) aborted", "an aborted analysis"),
    ("ratio = nan", "a figure with no finite value"),
    ("ratio = -inf", "a figure with no finite value"),
    ("ratio =", "a figure with no finite value"),
])
def test_each_kind_of_trouble_named(line, what):
    found = command.trouble(f"Circuit: bench\n\n{line}\nNo. of Data Rows : 10\n")
    assert found.startswith(f"line 3, {what}")


def test_clean_log_passes():
    assert command.trouble("Circuit: bench\nDoing analysis at TEMP = 27.000000\nratio = 0.75\n") is None


def test_ngspice_exit_status_fails(tmp_path):
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\necho 'ratio = 0.75'\nexit 3\n")
    stub.chmod(0o755)
    result = bench(tmp_path, "good", environment={"PATH": f"{stub.parent}:{os.environ['PATH']}"})
    assert result.returncode == 1
    assert "ngspice exited with 3" in result.stderr


def test_missing_output_fails(tmp_path):
    result = bench(tmp_path, "silent", "--output", "divider.txt")
    assert result.returncode == 1
    assert "divider.txt: not written" in result.stderr


def test_stale_output_of_an_earlier_run_is_not_taken(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "divider.txt").write_text("time v(mid)\n0 0.9\n")
    result = bench(tmp_path, "silent", "--output", "divider.txt")
    assert result.returncode == 1
    assert "divider.txt: not written" in result.stderr


def test_empty_output_fails(tmp_path):
    result = bench(tmp_path, "empty_output", "--output", "divider.txt")
    assert result.returncode == 1
    assert "divider.txt: empty" in result.stderr


def test_no_figure_fails(tmp_path):
    result = bench(tmp_path, "silent")
    assert result.returncode == 1
    assert "no figure was printed" in result.stderr


def test_failing_post_fails(tmp_path):
    result = bench(tmp_path, "good", "--post", f"{sys.executable} -c 'import sys; sys.exit(2)'")
    assert result.returncode == 1
    assert "the post script exited with 2" in result.stderr


def test_post_line_that_is_no_figure_fails(tmp_path):
    result = bench(tmp_path, "good", "--post", f"{sys.executable} -c 'print(\"ratio is high\")'")
    assert result.returncode == 1
    assert "'ratio is high', which is not NAME = NUMBER" in result.stderr


def test_garbled_netlist_fails_in_the_reduction(tmp_path):
    result = bench(tmp_path, "good", netlist=CASES / "reduce_carries_m.spice")
    assert result.returncode == 1
    assert "reduction: " in result.stderr and "already carries m=2" in result.stderr


FINGERS = CASES / "command_fingers.spice"


def test_split_gates_passed_to_the_reduction(tmp_path):
    result = bench(tmp_path, "good", "--split-gates", "G", "--cards", "2", netlist=FINGERS)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[0] == "ratio = 0.75"
    assert "4 in 1 merged groups, 1 of them on G written as 2 cards each" in result.stderr
    reduced = (tmp_path / "run" / "reduced.spice").read_text()
    assert [line.split()[0] + line[line.rindex(" "):] for line in reduced.splitlines() if line.startswith("X")] == \
        ["X1_1 m=2", "X1_2 m=2"]


@pytest.mark.parametrize("options, stage, words", [
    (["--split-gates", "G", "--cards", "3"], "reduction: ", "the merged group of 4 instances on gate net G does "
                                                            "not divide into 3 cards"),
    (["--split-gates", "D", "--cards", "2"], "reduction: ", "no merged group has its gate on D"),
    (["--split-gates", "G", "--cards", "0"], "", "--cards: 0 is below 1"),
    (["--split-gates", "G", "--cards", "two"], "", "--cards: 'two' is not a whole number"),
    (["--split-gates", "G;D", "--cards", "2"], "reduction: ", "no merged group has its gate on G;D"),
    (["--split-gates", "G,", "--cards", "2"], "", "--split-gates: 'G,' is not a list of net names"),
    (["--split-gates", "G"], "", "--split-gates needs --cards"),
    (["--cards", "2"], "", "--cards needs --split-gates"),
    (["--split-gates", "G", "--cards", "2", "--unreduced"], "",
     "--split-gates and --cards act in the reduction, which --unreduced leaves out"),
], ids=["not-dividing", "unused-net", "zero", "word", "semicolon", "trailing-comma", "no-cards", "no-gates",
        "unreduced"])
def test_refused_split_fails_before_ngspice(tmp_path, options, stage, words):
    result = bench(tmp_path, "good", *options, netlist=FINGERS)
    assert result.returncode == 1
    assert result.stderr.startswith(f"command: {stage}") and words in result.stderr
    assert not (tmp_path / "run" / "run.log").exists()
    assert not (tmp_path / "run" / "reduced.spice").exists()


@pytest.mark.parametrize("missing", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_missing_setting_named(tmp_path, missing):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_HEADER": str(HEADER), "SIGNOFF_DIR": str(tmp_path / "run")})
    del env[missing]
    result = subprocess.run([sys.executable, str(SCRIPT), "--deck", str(CASES / "command_good.sp")],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode == 1
    assert f"{missing} is not set" in result.stderr


def test_missing_deck_fails(tmp_path):
    result = bench(tmp_path, "no_such_deck")
    assert result.returncode == 1
    assert "command_no_such_deck.sp: no such deck" in result.stderr


# command.timed, which the convergence studies run their variants with

def timed_arguments(tmp_path, deck):
    return ["--deck", str(CASES / f"command_{deck}.sp"), "--header", str(HEADER), "--netlist", str(NETLIST),
            "--dir", str(tmp_path / "run")]


def test_timed_returns_the_figures_and_the_cpu_time(tmp_path):
    found, seconds = command.timed(timed_arguments(tmp_path, "good"), tmp_path / "timed", ["ratio"])
    assert found["ratio"] == "0.75"
    assert seconds > 0
    assert (tmp_path / "timed" / "command.log").is_file()


def test_timed_fails_a_figure_that_was_not_printed(tmp_path):
    with pytest.raises(command.BenchError, match="settled not printed"):
        command.timed(timed_arguments(tmp_path, "good"), tmp_path / "timed", ["ratio", "settled"])


def test_timed_fails_a_bench_that_failed(tmp_path):
    arguments = timed_arguments(tmp_path, "good")
    arguments[1] = str(tmp_path / "no_such_deck.sp")
    with pytest.raises(command.BenchError, match="the bench failed"):
        command.timed(arguments, tmp_path / "timed", ["ratio"])
