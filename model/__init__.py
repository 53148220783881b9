"""Cindel loop model"""
