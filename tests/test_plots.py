import numpy as np
import pytest

from scileak.measure import MeasureError, sinc2_mean
from scileak.plots import decimated_error, read_codes

from test_measure import second_order_codes


def test_last_point_is_the_sinc2_mean():
    codes = np.array(second_order_codes(0.25))
    cycle, error = decimated_error(codes, 0.25)
    assert cycle[0] == 126 and cycle[-1] == 191
    assert error[-1] == pytest.approx(100 * (sinc2_mean(codes[-128:]) - 0.25))


def test_error_is_signed_percent_of_full_scale():
    _, above = decimated_error(np.full(192, 3), 0.25)
    _, below = decimated_error(np.full(192, 0), 0.25)
    assert np.allclose(above, 75) and np.allclose(below, -125)


def test_step_reaches_the_new_level_after_one_window():
    _, error = decimated_error(np.array([0] * 64 + [3] * 128), 0.0)
    assert error[0] < 0 and error[-1] == pytest.approx(100)


def test_codes_file_is_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# xin_fs = -0.6\n0 1 1 0 3\n")
    expected, codes = read_codes(path)
    assert expected == -0.6 and list(codes) == [0, 1, 1, 0, 3]


@pytest.mark.parametrize("text", ["0 1 1 0\n", "# xin_fs = 0.25\n0 1 x 0\n", "# xin_fs = 0.25\n", "# xin_fs = 0.25\n0 4 1\n"])
def test_bad_codes_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_codes(path)
