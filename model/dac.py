# Trim DAC and offset search

import numpy

from model import ModelError

BITS = 6
MID_CODE = 1 << (BITS - 1)


def group_weights(main, replica, main_off, replica_off):
    """Current that each group moves from the replica's input to the main input, in A.

    main and replica hold the sink currents with each group on alone, main_off and replica_off those
    with every group off. Half the change of the difference is taken, so that both sides count.
    """
    main, replica = numpy.asarray(main, dtype=float), numpy.asarray(replica, dtype=float)
    if main.shape != (BITS,) or replica.shape != (BITS,):
        raise ModelError(f"expected {BITS} groups, got {main.shape} and {replica.shape}")
    return 0.5 * ((main - main_off) - (replica - replica_off))


def unit_current(weights):
    """Median of the groups' currents per unit.

    The median is taken, so that one wrong group cannot pull the unit that every group is judged against.
    """
    weights = numpy.asarray(weights, dtype=float)
    return float(numpy.median(weights / 2.0 ** numpy.arange(len(weights))))


def weight_errors(weights):
    """Each group's weight less 2^k units, in units."""
    weights = numpy.asarray(weights, dtype=float)
    unit = unit_current(weights)
    if not unit > 0:
        raise ModelError(f"the DAC groups sink no current: {weights}")
    return weights / unit - 2.0 ** numpy.arange(len(weights))


def worst_weight_error(weights):
    """Largest weight error in LSB, as a magnitude, and its group."""
    errors = weight_errors(weights)
    group = int(numpy.argmax(numpy.abs(errors)))
    return float(abs(errors[group])), group


def step_volts(unit, transimpedance):
    """Output step of one code.

    One code moves one unit from the replica's input to the main input. The replica is a copy of the
    main stage, so the differential output moves by twice the unit current through the dc transimpedance.
    """
    return 2 * unit * transimpedance


def code_offset(code, weights, transimpedance, offset_mid):
    """Output offset at a code, from the offset at mid-code and the group weights."""
    bits = numpy.array([(code >> k) & 1 for k in range(BITS)]) - numpy.array([(MID_CODE >> k) & 1 for k in range(BITS)])
    return offset_mid + 2 * transimpedance * float(bits @ numpy.asarray(weights))


def sar_search(reads_positive):
    """The code that the trim logic ends on.

    It starts from mid-code and walks from the MSB down. Each trial sets its bit, and the bit is kept
    when reads_positive(code) is false, that is when the comparator reads a negative offset.
    """
    code = MID_CODE
    for k in range(BITS - 1, -1, -1):
        code |= 1 << k
        if reads_positive(code):
            code &= ~(1 << k)
    return code
