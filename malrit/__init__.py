"""Malrit models and calibration"""
