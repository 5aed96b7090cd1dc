import resource


def processor_seconds():
    """User and system time of this process and of every child that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def processor_line(name="processor_s"):
    return f"{name} = {processor_seconds():.1f}"
