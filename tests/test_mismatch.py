import math

import pytest

from trpass import mismatch

# sigma(Vth) = delvto_mm / sqrt(m W L) with W and L in um, from the kit's
# sg13g2_lv_nmos_delvto_mm = 0.0039 and sg13g2_lv_pmos_delvto_mm = 0.0022
SIGMA_PASS = 12.574e-3              # nMOS 0.74 / 0.13
SIGMA_HOLDER = 13.644e-3            # pMOS 0.20 / 0.13
SIGMA_DRIVER_PMOS = 5.766e-3        # pMOS 1.12 / 0.13


def test_kit_coefficients():
    assert mismatch.coefficients() == {"n": 0.0039, "p": 0.0022}


def test_sigma_vth_by_hand():
    assert mismatch.sigma_vth("n", 0.74, 0.13) == pytest.approx(SIGMA_PASS, abs=1e-6)
    assert mismatch.sigma_vth("p", 0.20, 0.13) == pytest.approx(SIGMA_HOLDER, abs=1e-6)
    assert mismatch.sigma_vth("p", 1.12, 0.13) == pytest.approx(SIGMA_DRIVER_PMOS, abs=1e-6)
    assert mismatch.sigma_vth("n", 0.74, 0.13, m=2) == pytest.approx(SIGMA_PASS / math.sqrt(2),
                                                                     abs=1e-6)


def test_sigma_vth_from_given_table():
    table = {"n": 0.01, "p": 0.02}
    assert mismatch.sigma_vth("n", 1.0, 0.25, table=table) == pytest.approx(0.02)
    assert mismatch.sigma_vth("p", 1.0, 0.25, table=table) == pytest.approx(0.04)


# A lower gate weakens an nMOS and strengthens a pMOS.
def test_offset_signs():
    assert mismatch.weaker("n", 0.74, 0.13) == pytest.approx(-3 * SIGMA_PASS, abs=1e-5)
    assert mismatch.stronger("n", 0.74, 0.13) == pytest.approx(3 * SIGMA_PASS, abs=1e-5)
    assert mismatch.weaker("p", 0.20, 0.13) == pytest.approx(3 * SIGMA_HOLDER, abs=1e-5)
    assert mismatch.stronger("p", 0.20, 0.13) == pytest.approx(-3 * SIGMA_HOLDER, abs=1e-5)
    assert mismatch.weaker("n", 0.74, 0.13, sigmas=1) == pytest.approx(-SIGMA_PASS, abs=1e-6)
    assert mismatch.weaker("n", 0.74, 0.13, sigmas=0) == 0
    assert mismatch.SIGMAS == 3.0


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        mismatch.coefficients()


def test_mismatch_file_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.coefficients(tmp_path / "nokit_mismatch.lib")


GARBLED = {
    "no_nmos": ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n",
    "expression": ".param sg13g2_lv_nmos_delvto_mm  = {0.0039}\n"
                  ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n",
    "no_value": ".param sg13g2_lv_nmos_delvto_mm  =\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n",
    "two_numbers": ".param sg13g2_lv_nmos_delvto_mm  = 0.0039 0.004\n"
                   ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n",
    "not_a_number": ".param sg13g2_lv_nmos_delvto_mm  = 0.00.39\n"
                    ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n",
    "empty": "",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_mismatch_file_garbled_fails(tmp_path, text):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(ValueError, match="delvto_mm"):
        mismatch.coefficients(path)


@pytest.mark.parametrize("value", ["0", "-0.0039"])
def test_mismatch_coefficient_not_positive_fails(tmp_path, value):
    path = tmp_path / "mismatch.lib"
    path.write_text(f".param sg13g2_lv_nmos_delvto_mm  = {value}\n"
                    ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    with pytest.raises(ValueError, match="not positive"):
        mismatch.coefficients(path)
