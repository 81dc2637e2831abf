Planted-fault patches live here. Each is a deliberate test bug that a test applies to a copy of the project, and its first lines say so.

The patch below is planted. The other faults of the specification stand on the open-items list.

| patch | fault | catching check |
|---|---|---|
| late-setup.patch | the search returns the failing end of its final bracket (fault 4) | the searches check and the unit test of the search on a synthetic criterion |
