import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_vcm_netlist_is_the_script_output():
    typed = subprocess.run([sys.executable, os.path.join(ROOT, "design", "jpt_vcm_netlist.py")],
                           check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "design", "jpt_vcm.sp")) as handle:
        assert handle.read() == typed
