"""brl_dummy: the edge dummy, the bitcell's devices with the word line on VSS and qb tied to VDDC."""

from .bitcell import draw

NAME = "brl_dummy"


def dummy(pd_q=0.60, pd_qb=0.60, pg_q=0.30, pg_qb=0.30, pu_q=0.15, pu_qb=0.15, length=0.13):
    """Draw the dummy with the bitcell's sizes, so that its outline and devices are the bitcell's."""
    sizes = {"pd_q": pd_q, "pd_qb": pd_qb, "pg_q": pg_q, "pg_qb": pg_qb, "pu_q": pu_q, "pu_qb": pu_qb, "length": length}
    return draw(NAME, sizes, tied=True)

