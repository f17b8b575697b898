python3 benches/lo_buffer_post.py
