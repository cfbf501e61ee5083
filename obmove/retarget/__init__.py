"""Retargeter from one row template to another."""

from obmove.retarget.cell import RetargetResult, retarget_cell
from obmove.retarget.layout import RetargetError
from obmove.retarget.rules import RulesError, load_rules

__all__ = ["RetargetError", "RetargetResult", "RulesError", "load_rules", "retarget_cell"]
