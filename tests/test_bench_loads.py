import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OUTPUT_LOAD = re.compile(r"^x\w+\s+(resp|resn)\s+\S+\s+cparasitic\s+c=(\S+)", re.IGNORECASE | re.MULTILINE)


def output_loads(path):
    return sorted((net.lower(), value.lower()) for net, value in OUTPUT_LOAD.findall(Path(path).read_text()))


@pytest.mark.parametrize("bench", ["benches/ra_gain.sp", "benches/ra_restart.sp"])
def test_amplifier_benches_load_c_res_as_adc_core_does(bench):
    loads = output_loads(ROOT / "analog" / "adc_core.sp")
    assert [net for net, _ in loads] == ["resn", "resp"]
    assert output_loads(ROOT / bench) == loads


def test_a_bench_without_the_wire_loads_differs(tmp_path):
    text = (ROOT / "benches" / "ra_gain.sp").read_text()
    bare = tmp_path / "ra_gain.sp"
    bare.write_text("\n".join(line for line in text.splitlines() if "xw_res" not in line))
    assert output_loads(bare) != output_loads(ROOT / "analog" / "adc_core.sp")
