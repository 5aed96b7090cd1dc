import subprocess
import sys
import time

from pucon import usage


def test_processor_time_counts_a_finished_child():
    before = usage.processor_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass"],
                   check=True)
    assert usage.processor_seconds() - before >= 0.45


def test_processor_time_counts_this_process_and_not_sleep():
    before = usage.processor_seconds()
    time.sleep(0.3)
    slept = usage.processor_seconds() - before
    end = time.process_time() + 0.3
    while time.process_time() < end:
        pass
    assert slept < 0.1
    assert usage.processor_seconds() - before >= 0.3


def test_processor_line_is_a_figure():
    name, value = usage.processor_line().split(" = ")
    assert name == "processor_s" and float(value) >= 0
