"""karsum errors."""

import argparse


class KarsumError(Exception):
    pass


class DescriptionError(KarsumError):
    def __init__(self, key, reason, path=None):
        self.key = key
        self.reason = reason
        self.path = None if path is None else str(path)
        super().__init__(str(self))

    def __str__(self):
        if self.path is None:
            return f"{self.key}: {self.reason}"
        return f"{self.path}: {self.key}: {self.reason}"

    def with_path(self, path):
        return DescriptionError(self.key, self.reason, path)


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Raise on a usage error, so that it fails with status 1 like every other error

    def error(self, message):
        raise UsageError(message)
