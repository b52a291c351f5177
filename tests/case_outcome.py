# OUTCOME OF A REPORT CASE
# A case either passes or is refused with the whole message of its one "says" line, and a
# refused run writes no report. Each returns "" when the case holds, else what went wrong.


def refused(result, says, what, written):
    if len(says) != 1:
        return f"{len(says)} says lines where one was expected"
    if result.returncode == 0:
        return f"a bad {what} was accepted"
    if written:
        return "a report was written"
    if result.stderr.strip() != says[0]:
        return f"refused with '{result.stderr.strip()}' where '{says[0]}' was expected"
    return ""


def ran(result, says, tool):
    if says:
        return "a says line in a case that must pass"
    if result.returncode != 0:
        return f"{tool} failed: {result.stderr.strip()}"
    return ""
