import pytest

import cpu_table


def run_folder(tmp_path, entries):
    for relative, text in entries.items():
        path = tmp_path / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def test_command_and_deck_seconds_add_up_by_bench_and_corner(tmp_path):
    folder = run_folder(tmp_path, {
        "spec/loop/tt/command.log": "locked = 1\nbench_cpu_s = 1200.5\n",
        "spec/loop/ss_hot/command.log": "bench_cpu_s = 10\nbench_cpu_s = 1800\n",
        "spec/buffer/tt_sample_1/run.log": "Total elapsed time (seconds) = 40.0 \n",
        "spec/buffer/tt_sample_2/run.log": "Total elapsed time (seconds) = 60.0 \n",
        "spec/buffer/tt_sample_2/other.log": "bench_cpu_s = 999\n",
    })
    found = cpu_table.collect(folder)
    assert found[("spec", "loop", "tt")] == (1200.5, 1)
    assert found[("spec", "loop", "ss_hot")] == (1800.0, 1)
    assert found[("spec", "buffer", "tt")] == (100.0, 2)
    lines, total = cpu_table.table(found, ["tt", "ss_hot", "ff_cold"])
    assert total == pytest.approx(3100.5)
    assert "     - 100 (2 runs)" in lines


def test_faults_keep_their_own_rows(tmp_path):
    folder = run_folder(tmp_path, {
        "spec/tuning/tt/command.log": "bench_cpu_s = 5\n",
        "faults/filter/run/spec/tuning/tt/command.log": "bench_cpu_s = 7\n",
    })
    found = cpu_table.collect(folder)
    assert found[("spec", "tuning", "tt")] == (5.0, 1)
    assert found[("fault filter", "tuning", "tt")] == (7.0, 1)


def test_a_run_without_its_time_fails(tmp_path):
    folder = run_folder(tmp_path, {"spec/loop/tt/command.log": "locked = 1\n"})
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(folder)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)


def test_the_block_is_replaced_between_its_markers(tmp_path):
    document = tmp_path / "doc.rst"
    document.write_text(f"before\n{cpu_table.START}\nold\n{cpu_table.END}\nafter\n")
    cpu_table.replace_block(document, ["new"])
    assert document.read_text() == f"before\n{cpu_table.START}\n\nnew\n\n{cpu_table.END}\nafter\n"
    document.write_text("no markers\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.replace_block(document, ["new"])


def test_a_deck_without_its_elapsed_time_takes_its_files_times(tmp_path):
    import os
    folder = run_folder(tmp_path, {"spec/buffer/tt_sample_1/run.sp": "* deck\n", "spec/buffer/tt_sample_1/run.log": "duty_pct = 50\n"})
    deck, log = folder / "spec/buffer/tt_sample_1/run.sp", folder / "spec/buffer/tt_sample_1/run.log"
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1042.5, 1042.5))
    assert cpu_table.collect(folder)[("spec", "buffer", "tt")] == (42.5, 1)
    deck.unlink()
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(folder)
