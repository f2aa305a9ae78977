import pytest

from pga import post
from pga.measure import MeasurementError

LOAD = "@m.xdut.xota.xstage1.xctrl_{}{}.msky130_fd_pr__pfet_01v8_lvt"


def loads(counts):
    return {LOAD.format(side, unit): (0.2, 4e-6, 8.6) for side, count in counts.items() for unit in range(1, count + 1)}


def test_control_loads_add_up_per_side():
    points = loads({"p": 5, "n": 5})
    points["@m.xdut.xota.xstage1.xload_p.msky130_fd_pr__pfet_01v8"] = (0.2, 20e-6, 7.1)
    assert post.control_loads(points) == pytest.approx({"p": 20e-6, "n": 20e-6})


@pytest.mark.parametrize("counts", [{"p": 5, "n": 4}, {"p": 0, "n": 0}])
def test_uneven_or_missing_control_loads_fail(counts):
    with pytest.raises(MeasurementError):
        post.control_loads(loads(counts))


def test_operating_without_listing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["operating"]) == 1
