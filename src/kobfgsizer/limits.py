# ----------------------------------------------------------------------------
# limits.py   read a limits file of the specification
# ----------------------------------------------------------------------------

import tomllib


class LimitsError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise LimitsError(f"limits {path} cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"limits {path} is not valid TOML ({error})") from None
