"""Comparator offset and hysteresis from the model's ramps, for one corner or mismatch sample."""

import pathlib
import sys

from model import blocks


def main():
    try:
        env = blocks.environment()
        offset, hysteresis, turn = blocks.comparator_offset(env, pathlib.Path(env["SIGNOFF_DIR"]))
    except blocks.BlockError as error:
        sys.exit(f"comparator_offset: {error}")
    print(f"offset = {offset * 1e3:.4f}")
    print(f"hysteresis = {hysteresis * 1e3:.4f}")
    print(f"turn = {turn * 1e9:.4f}")


if __name__ == "__main__":
    main()
