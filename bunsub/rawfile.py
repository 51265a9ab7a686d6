"""Reading the binary raw file that ngspice's write command leaves."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, garbled, truncated or lacks a vector."""


class Raw:
    """The real vectors of one plot, mapped from the file and read by name.

    Voltages are found by their node name, with or without v( ), and in any case.
    """

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise RawError(f"no raw file {path}")
        lines = []
        with path.open("rb") as handle:
            for raw_line in handle:
                if raw_line == b"Binary:\n":
                    break
                try:
                    lines.append(raw_line.decode("ascii").rstrip("\n"))
                except UnicodeDecodeError:
                    raise RawError(f"{path} has a garbled header")
            else:
                raise RawError(f"{path} has no binary section")
            start = handle.tell()
        fields = {}
        listing = None
        for line in lines:
            if listing is not None:
                listing.append(line.split())
                continue
            key, _, value = line.partition(":")
            if key == "Variables":
                listing = []
            else:
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise RawError(f"{path} does not give its vector and point counts")
        if fields.get("Flags", "").split() != ["real"]:
            raise RawError(f"{path} holds {fields.get('Flags')!r} data, not real")
        if not listing or len(listing) != count or count < 2 or points < 2:
            raise RawError(f"{path} lists {len(listing or [])} vectors where it says {count}")

        self.names = []
        for index, words in enumerate(listing):
            if len(words) < 3 or words[0] != str(index):
                raise RawError(f"{path} has a garbled vector line: {' '.join(words)}")
            self.names.append(words[1].lower())
        if self.names[0] != "time":
            raise RawError(f"{path} is not a transient: its scale is {self.names[0]}")

        size = path.stat().st_size
        if size != start + 8 * count * points:
            raise RawError(f"{path} holds {size - start} bytes of data where "
                           f"{count} vectors of {points} points need {8 * count * points}")
        self._data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(points, count))
        self._index = {}
        for index, name in enumerate(self.names):
            self._index[name] = index
            if name.startswith("v(") and name.endswith(")"):
                self._index.setdefault(name[2:-1], index)
        self.path = path
        self.time = self._columns([0])[:, 0]
        if np.any(np.diff(self.time) < 0) or self.time[0] < 0:
            raise RawError(f"{path} has a time scale that goes back")

    def _columns(self, indices):
        values = np.array(self._data[:, indices])
        if not np.all(np.isfinite(values)):
            raise RawError(f"{self.path} holds a NaN or infinity")
        return values

    def has(self, name):
        return name.lower() in self._index

    def vectors(self, names):
        """The named vectors, one array each, in the order given."""
        names = [name.lower() for name in names]
        missing = [name for name in names if name not in self._index]
        if missing:
            raise RawError(f"{self.path} lacks {', '.join(missing[:5])}"
                           + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
        values = self._columns([self._index[name] for name in names])
        return [values[:, k] for k in range(len(names))]

    def vector(self, name):
        return self.vectors([name])[0]
