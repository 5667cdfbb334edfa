# ----------------------------------------------------------------------------
# first.py   test case: imports second at the top
# ----------------------------------------------------------------------------

from . import second


def value():
    return second.VALUE
