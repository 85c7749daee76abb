"""Characterisation of the extracted netlists"""


class CharError(Exception):
    pass
