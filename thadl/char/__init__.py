"""Characterisation of the extracted netlists"""
