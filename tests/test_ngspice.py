import pytest

from measure import MeasureError
from measure.ngspice import check_log, read_table, values

LOG = """
Circuit: * convert
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vstart              =  8.123400e-01 at=  1.000000e-06
count = 85
vstart = 8.1250e-01
"""


def test_values_takes_the_last_line():
    found = values(LOG, ["vstart", "count"])
    assert found == {"vstart": pytest.approx(0.8125), "count": 85}


def test_values_missing_name():
    with pytest.raises(MeasureError, match="no line 'vend"):
        values(LOG, ["vend"])


@pytest.mark.parametrize("word", ["failed", "nan", "inf", "-1.2e-3x"])
def test_values_refuses_a_failed_or_garbled_figure(word):
    with pytest.raises(MeasureError, match="vend"):
        values(f"vend = {word}\n", ["vend"])


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xchip.vint)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-20: trouble with node",
    "Error on line 12 :",
    "Could not find a valid modelname",
])
def test_check_log_refuses_errors(line):
    with pytest.raises(MeasureError, match="ngspice reported"):
        check_log("Circuit: * deck\n" + line + "\n")


def test_check_log_passes_a_clean_log():
    check_log(LOG)


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 1.0e+00  2.0e-03\n 2.0e+00 -4.0e-03\n")
    assert read_table(path, 2) == [[1.0, 0.002], [2.0, -0.004]]


@pytest.mark.parametrize("text, words", [
    ("", "holds no data"),
    ("1.0 2.0\n3.0\n", "line 2: 1 columns"),
    ("1.0 two\n", "not a number"),
    ("1.0 nan\n", "line 1"),
])
def test_read_table_refuses_bad_files(tmp_path, text, words):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_table(path, 2)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="was not written"):
        read_table(tmp_path / "absent.txt", 2)


def test_slots_hold_no_more_runs_than_slots(tmp_path):
    import threading
    from measure.ngspice import slot

    held, most, lock = [0], [0], threading.Lock()

    def work():
        with slot(2, tmp_path, poll=0.01):
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            threading.Event().wait(0.05)
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2 and held[0] == 0


def test_slot_is_given_back_after_an_error(tmp_path):
    from measure.ngspice import slot

    with pytest.raises(RuntimeError):
        with slot(1, tmp_path, poll=0.01):
            raise RuntimeError("simulation failed")
    with slot(1, tmp_path, poll=0.01) as number:
        assert number == 0


def test_longer_bench_takes_the_next_slot_in_either_order(tmp_path):
    import threading
    from measure.ngspice import slot

    for first, second in ((1000, 256), (256, 1000)):
        folder = tmp_path / f"{first}"
        order, release = [], threading.Event()

        def hold():
            with slot(1, folder, poll=0.01, priority=0):
                release.wait()

        def wait(priority):
            with slot(1, folder, poll=0.01, priority=priority):
                order.append(priority)

        holder = threading.Thread(target=hold)
        holder.start()
        threading.Event().wait(0.05)
        waiters = []
        for priority in (first, second):
            waiters.append(threading.Thread(target=wait, args=(priority,)))
            waiters[-1].start()
            threading.Event().wait(0.05)
        release.set()
        for thread in [holder, *waiters]:
            thread.join()
        assert order == [1000, 256]


def test_ticket_of_a_finished_process_is_passed_over(tmp_path):
    from measure.ngspice import slot

    queue = tmp_path / "queue"
    queue.mkdir()
    (queue / "000000-00000000000000000001-999999999-1").touch()
    with slot(1, tmp_path, poll=0.01, priority=5) as number:
        assert number == 0
    assert not list(queue.iterdir())
