"""The frame log that the co-simulated conversion control writes (bench/frame_log.sv)."""

import dataclasses
from pathlib import Path


@dataclasses.dataclass
class Frame:
    time_ps: int
    code: int
    forced: int
    flag: int


@dataclasses.dataclass
class Done:
    time_ps: int
    rdy: str
    decision: str


def read_log(path):
    """(frames, done edges) from a frame log; an unknown bit or a garbled line is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    frames, edges = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words and words[0] == "done" and len(words) == 4:
                edges.append(Done(int(words[1]), words[2], words[3]))
            elif len(words) == 4 and len(words[1]) == 8 and len(words[2]) == 8 and len(words[3]) == 1:
                frames.append(Frame(int(words[0]), int(words[1], 2), int(words[2], 2), int(words[3], 2)))
            elif words:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: '{line.strip()}' is not a frame, or holds an unknown bit") from None
    return frames, edges
