from pathlib import Path

import numpy as np
import pytest

from pga import sizing

ROOT = Path(__file__).resolve().parents[1]


def synthetic_table():
    # one length, gm/ID falling from 25 to 5 as Id/W rises a decade at a time
    id_w = np.logspace(-8, -4, 41)
    gm_id = np.linspace(25, 5, 41)
    return {"l": np.full(41, 1.0), "id_w": id_w, "gm_id": gm_id}


def test_density_at_a_table_point():
    table = synthetic_table()
    assert sizing.density(table, 1.0, 15.0) == pytest.approx(1e-6, rel=1e-6)


def test_width_follows_current():
    table = synthetic_table()
    assert 40e-6 / sizing.density(table, 1.0, 15.0) == pytest.approx(40.0, rel=1e-6)


def test_length_not_swept_fails():
    with pytest.raises(sizing.SizingError, match="not swept"):
        sizing.density(synthetic_table(), 0.5, 15.0)


def test_gm_id_out_of_range_fails():
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.density(synthetic_table(), 1.0, 40.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no gm/ID table"):
        sizing.load_table(tmp_path, "nfet_01v8")


def test_design_sizes_every_device_from_the_kit_tables():
    rows = sizing.size(ROOT / "build" / "gmid", ROOT / "circuits")
    assert len(rows) == len(sizing.DESIGN)
    for name, device, width, drawn, *_ in rows:
        assert 0.5 < drawn / width < 2.0, name
