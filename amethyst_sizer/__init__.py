"""Sizing of the anti-aliasing filter"""
