import pytest

from erta.ageing.parameters import AgeingError
from erta.ageing.points import arc_points
from erta.kit import Kit


def test_an_arc_the_cell_has_not_fails_before_anything_runs(tmp_path):
    class NoPool:
        def __init__(self, *arguments):
            raise AssertionError("nothing may run")

    text = Kit().subckt("sg13g2_o21ai_1")
    with pytest.raises(AgeingError, match="has no arc B1->Y when !A1&!A2"):
        arc_points("slow_1p08V_125C", "sg13g2_o21ai_1", text, {"B1->Y when !A1&!A2": [(18.6e-12, 64.8e-15)]},
                   build=tmp_path, pool_class=NoPool)
