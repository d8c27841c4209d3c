"""Slice generators"""

from . import bias, buf, div2, ef, gap, latch, tail

SLICES = {
    "lutra_bias": bias.lutra_bias,
    "lutra_tail": tail.lutra_tail,
    "lutra_gap": gap.lutra_gap,
    "lutra_buf_x1": buf.lutra_buf_x1,
    "lutra_buf_x2": buf.lutra_buf_x2,
    "lutra_ef1": ef.lutra_ef1,
    "lutra_ef2": ef.lutra_ef2,
    "lutra_latch_ecl": latch.lutra_latch_ecl,
    "lutra_latch_e2cl": latch.lutra_latch_e2cl,
    "lutra_div2_ecl": div2.lutra_div2_ecl,
    "lutra_div2_e2cl": div2.lutra_div2_e2cl,
}
