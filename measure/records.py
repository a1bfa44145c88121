"""Tables written by ngspice's wrdata"""

import os

import numpy as np


class RecordError(Exception):
    pass


def read_table(path, names, what="record", least_rows=4):
    """The named columns of a wrdata table with a header row, the first name being its rising scale."""
    if not os.path.isfile(path):
        raise RecordError(f"no {what} at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in names if name not in header]
        if missing:
            raise RecordError(f"{path}: header {header} lacks {', '.join(missing)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < least_rows or data.shape[1] != len(header):
        raise RecordError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, header has {len(header)}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")

    # Steps shorter than the printed precision repeat a scale value: keep the first.
    scale = data[:, header.index(names[0])]
    if np.any(np.diff(scale) < 0):
        raise RecordError(f"{path}: {names[0]} runs backwards")
    keep = np.concatenate(([True], np.diff(scale) > 0))
    return {name: data[keep, header.index(name)] for name in names}
