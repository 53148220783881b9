"""Cindel measurement and run helpers"""
