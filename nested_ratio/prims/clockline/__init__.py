"""Shielded clock line (placeholder until the primitive lands): the shield rule finds no clock."""


def shield_problems(layout, cell):
    return {}, []
