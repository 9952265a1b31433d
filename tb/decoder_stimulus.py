"""Decoder bench stimulus and reference model"""

import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from demod_model import symbol_stream  # noqa: E402

START = [1, 0, 1, 1]
PS = 1000  # ps per ns

# event kinds of the file the Icarus bench reads
BIT, DCLK, RESET, CHECK, END = 0, 1, 2, 3, 9


def frame(byte, parity_error=False):
    """Start pattern, eight data bits MSB first, even parity bit."""
    data = [(byte >> (7 - i)) & 1 for i in range(8)]
    parity = sum(data) % 2
    return START + data + [parity ^ int(parity_error)]


def reference(bits):
    """Outputs (data, valid, err) after each DCLK edge of one run between resets.

    Frames are found by searching the bit list: a start pattern counts only if all four of its bits came after
    the previous frame's parity bit, and a start pattern whose frame the run cuts short gives no output.
    """
    parity_at = {}
    search_from = 0
    position = 0
    while position + 4 <= len(bits):
        if position >= search_from and bits[position:position + 4] == START:
            payload = bits[position + 4:position + 13]
            if len(payload) < 9:
                break
            parity_at[position + 12] = payload
            search_from = position + 13
            position = search_from
        else:
            position += 1

    outputs = []
    data = 0
    for index in range(len(bits)):
        valid = err = 0
        if index in parity_at:
            payload = parity_at[index]
            if sum(payload) % 2 == 0:
                valid = 1
                data = int("".join(str(b) for b in payload[:8]), 2)
            else:
                err = 1
        outputs.append((data, valid, err))
    return outputs


def frames_found(bits):
    """(parity index, data, valid, err) of every frame the reference decodes."""
    return [(i, d, v, e) for i, (d, v, e) in enumerate(reference(bits)) if v or e]


class Stimulus:
    """Timed events for the bench, with the expected outputs kept beside them."""

    def __init__(self):
        self.events = []
        self.expected = (0, 0, 0)
        self.edges = 0
        self.time_ps = 0
        self.since_reset = []

    def add(self, time_ns, kind, *values):
        time_ps = int(round(time_ns * PS))
        if time_ps < self.time_ps:
            raise ValueError(f"event at {time_ns} ns comes before the previous one")
        self.time_ps = time_ps
        values = list(values) + [0] * (4 - len(values))
        self.events.append((time_ps, kind, *values))

    def check(self, time_ns):
        data, valid, err = self.expected
        self.add(time_ns, CHECK, self.edges, data, valid, err)

    def reset(self, start_ns, end_ns):
        """Assert RST_N between DCLK edges and check the outputs while it is low."""
        self.add(start_ns, RESET, 0)
        self.expected = (0, 0, 0)
        self.since_reset = []
        self.check(start_ns + 0.5 * (end_ns - start_ns))
        self.add(end_ns, RESET, 1)
        self.check(end_ns + 1.0)

    def run(self, bits, range_name, start_ns, reset_after=None, seed=1):
        """Stream bits through the model's symbol timing; reset_after is the symbol index after whose edge RST_N
        is asserted. The reference decodes every bit since the last reset. Returns the time of the last DCLK
        edge."""
        stream = symbol_stream(bits, range_name, seed=seed, start_ns=start_ns)
        if [held for _, _, held in stream] != list(bits):
            raise ValueError("the model's stream holds other bits than those sent")
        for index, (bit_ns, dclk_ns, held) in enumerate(stream):
            if not bit_ns < dclk_ns:
                raise ValueError(f"symbol {index}: BIT settles at {bit_ns} ns, not before DCLK at {dclk_ns} ns")
            if index:
                previous = stream[index - 1][1]
                if bit_ns <= previous + 2.0:
                    raise ValueError(f"symbol {index}: BIT changes within 2 ns of the previous DCLK edge")
            self.add(bit_ns, BIT, held)
            self.check(dclk_ns - 0.001)
            self.add(dclk_ns, DCLK, 1)
            self.edges += 1
            self.since_reset.append(held)
            self.expected = reference(self.since_reset)[-1]
            self.check(dclk_ns + 1.0)

            # DCLK falls at the next gap's start, at least 0.5 us before the next rise
            if index + 1 < len(stream):
                interval = stream[index + 1][1] - dclk_ns
                self.add(dclk_ns + 0.6 * interval, DCLK, 0)
                if index == reset_after:
                    self.reset(dclk_ns + 0.7 * interval, dclk_ns + 0.8 * interval)
            else:
                self.add(dclk_ns + 1000.0, DCLK, 0)
                self.check(dclk_ns + 1500.0)
        return stream[-1][1]

    def write(self, path):
        self.add(self.time_ps / PS + 1000.0, END)
        with open(path, "w") as handle:
            for event in self.events:
                handle.write(" ".join(str(v) for v in event) + "\n")


def fast_bits():
    """Listed cases, then seeded random frames with junk between them."""
    bits = [0, 0, 1, 0]
    cases = []

    def planted(byte, **kind):
        cases.append(len(bits) + 12)
        bits.extend(frame(byte, **kind))

    # good bytes, some back to back
    planted(0xA5)
    bits.extend([0, 0])
    planted(0x00)
    planted(0xFF)

    # last data bit unlike the parity bit; 0x02 also ends 1 0 then parity 1, so the next start pattern would be
    # found one bit early if the frame's own bits were reused in the hunt
    planted(0x02)
    planted(0x03)
    planted(0x3C)

    # parity error, then a good frame
    planted(0x5A, parity_error=True)
    planted(0x81)

    # broken start patterns, each followed by nine bits that a decoder must not take as a frame
    for broken in ([1, 0, 0, 1], [0, 0, 1, 1], [1, 1, 1, 1], [1, 0, 1, 0]):
        bits.extend(broken + [1, 0, 0, 0, 0, 0, 0, 0, 1])
    bits.extend([0, 0])
    planted(0x5A)

    found = [index for index, *_ in frames_found(bits)]
    if found != cases:
        raise ValueError(f"listed cases decode at {found}, planted at {cases}")

    # seeded random frames, a quarter with a parity error
    rng = random.Random(7)
    for _ in range(24):
        bits.extend(rng.choice([0, 1]) for _ in range(rng.choice([0, 0, 1, 2, 5])))
        bits.extend(frame(rng.randrange(256), parity_error=rng.random() < 0.25))
    return bits


def stimulus():
    bench = Stimulus()

    # reset from power-up
    bench.reset(0.0, 500.0)

    # fast range: listed and random cases
    end_ns = bench.run(fast_bits(), "fast", start_ns=1000.0)

    # fast range: reset in the middle of a frame, after its fifth data bit, then a good frame
    interrupted = [0, 1] + frame(0x99)[:9] + [0] + frame(0xC3)
    end_ns = bench.run(interrupted, "fast", start_ns=end_ns + 3000.0, reset_after=10)

    # slow range, after a reset: back-to-back frames, the last frame ending on the last DCLK edge
    bench.reset(end_ns + 3000.0, end_ns + 4000.0)
    bench.run([1, 0] + frame(0x96) + frame(0x69) + frame(0x0F), "slow", start_ns=end_ns + 10000.0)
    return bench


def main(argv):
    if len(argv) != 2:
        print("usage: decoder_stimulus.py EVENTS_FILE", file=sys.stderr)
        return 2
    bench = stimulus()
    bench.write(argv[1])
    print(f"stimulus: {bench.edges} DCLK edges, {len(bench.events)} events written to {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
