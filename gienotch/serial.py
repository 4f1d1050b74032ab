from dataclasses import dataclass, field
from pathlib import Path

# register map of the serial trim interface
CONTROL = 0x00
CAP_CODE = 0x01
MANUAL_CODE = 0x02
TABLE = 0x20
IDENTIFICATION = 0x7F
EN = 0x01
AUTO = 0x02

HALF_PERIOD = 10e-9
PINS = ("rst_n", "cs_n", "sclk", "sdi")


class FrameError(ValueError):
    pass


def frame_word(read, address, data):
    """16-bit frame: read bit, 7-bit address, 8 data bits."""
    if not 0 <= address < 0x80 or not 0 <= data < 0x100:
        raise FrameError(f"address {address:#x} or data {data:#x} does not fit its field")
    return (int(bool(read)) << 15) | (address << 8) | data


@dataclass
class Master:
    """Pin levels of a mode-0 spi master over time, from reset; rows change only where a pin changes."""

    half_period: float = HALF_PERIOD
    rows: list = field(default_factory=list)
    now: float = 0.0

    def __post_init__(self):
        if not self.half_period > 0:
            raise FrameError("the half period must be positive")
        self.levels = {"rst_n": 0, "cs_n": 1, "sclk": 0, "sdi": 0}
        self.rows = [(0.0, dict(self.levels))]

    def _set(self, **levels):
        self.levels.update(levels)
        if self.rows and abs(self.rows[-1][0] - self.now) < 1e-15:
            self.rows[-1] = (self.now, dict(self.levels))
        else:
            self.rows.append((self.now, dict(self.levels)))

    def wait(self, duration):
        if duration < 0:
            raise FrameError("time cannot run backwards")
        self.now += duration

    def release_reset(self, after):
        self.wait(after)
        self._set(rst_n=1)

    def send(self, word, edges=16):
        """One frame, MSB first; returns the time of its last rising edge, where a write takes effect."""
        self._set(cs_n=0, sdi=(word >> 15) & 1)
        last = None
        for edge in range(edges):
            self.wait(self.half_period)
            self._set(sclk=1)
            last = self.now
            self.wait(self.half_period)
            bit = 14 - edge
            self._set(sclk=0, sdi=(word >> bit) & 1 if bit >= 0 else 0)
        self.wait(self.half_period)
        self._set(cs_n=1)
        return last

    def write(self, address, data):
        return self.send(frame_word(False, address, data))

    def source_lines(self):
        """Rows for an XSPICE d_source, whose times must rise strictly."""
        times = [time for time, _ in self.rows]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise FrameError("the master's rows are not in strictly rising time")
        return [f"{time:.6e} " + " ".join(f"{levels[pin]}s" for pin in PINS) for time, levels in self.rows]

    def write_source(self, path):
        Path(path).write_text("\n".join(self.source_lines()) + "\n")
