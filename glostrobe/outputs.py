# -----------------------------------------------------------------------------
# outputs.py : phase outputs' instance, trim codes and their sources
# -----------------------------------------------------------------------------
PHASES = 8
TRIM_BITS = 6
TRIM_RESET = 32
TRIM_MAX = (1 << TRIM_BITS) - 1


def code_nodes(phase):
    """Nodes of one phase's trim code, the LSB first."""
    return [f"t{phase}{bit}" for bit in range(TRIM_BITS)]


def checked_codes(codes):
    """Eight trim codes, each an integer 0 to 63."""
    codes = list(codes)
    if len(codes) != PHASES:
        raise ValueError(f"{len(codes)} trim codes given, {PHASES} needed")
    for phase, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TRIM_MAX:
            raise ValueError(f"trim code {code!r} of ph{phase} is not an integer 0 to {TRIM_MAX}")
    return codes


def code_sources(codes, high="{vdd}"):
    """Voltage sources holding each phase's trim code."""
    lines = []
    for phase, code in enumerate(checked_codes(codes)):
        for bit, node in enumerate(code_nodes(phase)):
            lines.append(f"v{node:<6} {node:<6} 0  {high if code >> bit & 1 else 0}")
    return "\n".join(lines)


def instance(supply="vdd_ip", ground="0", name="xout"):
    """The phase_outputs instance: buffers' outputs pb<k> in, trimmed phases ph<k> out."""
    lines = [f"{name}  " + " ".join(f"pb{k}" for k in range(PHASES)) + " dq " + " ".join(f"q{k}" for k in range(PHASES)),
             "+     " + " ".join(f"mon{k}" for k in range(PHASES)) + " " + " ".join(f"ph{k}" for k in range(PHASES)),
             "+     skew_en " + " ".join(f"w{k}" for k in range(PHASES))]
    lines += ["+     " + " ".join(code_nodes(phase)) for phase in range(PHASES)]
    lines.append(f"+     {supply} {ground}  phase_outputs")
    return "\n".join(lines)
