# Behavioural model of the front end

import sys


class ModelError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)
