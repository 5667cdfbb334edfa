# ----------------------------------------------------------------------------
# second.py   test case: imports first back inside a function
# ----------------------------------------------------------------------------

VALUE = 1


def twice():
    from . import first
    return 2 * first.value()
