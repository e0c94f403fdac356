"""Narif measurement code"""
