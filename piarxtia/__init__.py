"""Photodiode transimpedance front end"""
