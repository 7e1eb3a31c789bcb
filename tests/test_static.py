import numpy as np
import pytest

from dobcol import post
from synthetic import FRAME, case_path, scene_waves, write_raw


def static_run(vc_moves):
    """Two unchanged pixels in range, with vc moving by vc_moves[pixel] volts from one frame to the next."""
    vectors = {}
    for prefix, aps in (("dark", 0.78), ("mid", 0.58)):
        waves = scene_waves([0.1, -0.1, 0.1], [(1, 0), (1, 0)])
        waves.constant("v(col_aps)", aps)
        time = waves.time
        frame = np.floor((time - 1e-6) / FRAME)
        waves.vectors["v(vc)"] = 0.58 + vc_moves[prefix] * frame
        for name, values in waves.vectors.items():
            if name in ("time", "v(vdd)"):
                vectors[name] = values
            else:
                vectors[f"{prefix}_{name[2:-1]}"] = values
    return vectors


def test_static_prints_the_largest_move_of_vc_in_millivolts(capsys):
    path = write_raw(case_path("static_vc_moves.raw"), static_run({"dark": 0.4e-3, "mid": -0.8e-3}))
    assert post.main(["static", "--raw", str(path)]) == 0
    out = capsys.readouterr().out
    assert "events = 0" in out
    assert "dark: vc moved +0.40 mV" in out
    assert float(out.split("droop_mv = ")[1].split()[0]) == pytest.approx(-0.8, abs=1e-3)

