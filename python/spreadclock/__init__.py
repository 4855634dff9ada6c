"""Measurements and loop model"""
