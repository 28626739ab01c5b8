# Mysbend bandgap model


class ModelError(Exception):
    """A bench record, kit file or fit that cannot give the model's figures."""
