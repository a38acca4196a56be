from .block import Block, Instance

__all__ = ["Block", "Instance"]
