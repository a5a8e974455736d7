import math

import pytest

from texwur import nf
from texwur.measure import MeasurementError

LOG = """\
frequency = 2.000000e+06
onoise_spectrum = {total:e}
onoise.m.xdut.xmix.xs0p.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-09
onoise.m.xdut.xmix.xs0p.msky130_fd_pr__nfet_01v8_lvt.id = 3.000000e-09
onoise_r.xdut.xcbip.xrb.rbody = 4.000000e-09
onoise_r.xdut.xcbip.xrb.rbody_thermal = 4.000000e-09
onoise.m.xdut.xbias.xncbr.msky130_fd_pr__nfet_01v8_lvt = 1.000000e-09
onoise.m.xdut.xbias.xnref.msky130_fd_pr__nfet_g5v0d10v5 = 2.000000e-08
onoise.m.xdut.xlna.xm2r.msky130_fd_pr__nfet_01v8_lvt = 1.000000e-08
"""


def test_post_density_keeps_mixer_and_buffer_sources_only():
    total = math.sqrt(9 + 16 + 1 + 400 + 100) * 1e-9
    assert nf.post_density(LOG.format(total=total)) == pytest.approx(26e-18)


def test_post_density_fails_when_sources_do_not_add_up():
    with pytest.raises(MeasurementError):
        nf.post_density(LOG.format(total=1e-9))


def test_post_density_fails_without_contributions():
    with pytest.raises(MeasurementError):
        nf.post_density("onoise_spectrum = 1e-9\n")


def test_bank_off_variant_ties_the_bank_gates_to_vss():
    top = nf.TOP.read_text()
    variant = nf.top_variant(top, bank_off=True, mixer_held=True)
    lna = next(line.split() for line in variant.splitlines() if line.split()[-1:] == ["lna"])
    mixer = next(line.split() for line in variant.splitlines() if line.split()[-1:] == ["mixer"])
    assert lna[4:8] == ["vss"] * 4
    assert mixer[3:7] == ["vdd", "vss", "vss", "vss"]
    assert nf.top_variant(top) == top
