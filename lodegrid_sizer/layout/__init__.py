"""laygo2 technology, templates and cell generators for SKY130."""
